vga_gain: gain, step error, headroom and output CM over the eight gain codes

.include ../spice/int_core.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn tie 0 0 g2 g0 o1p o1n vcmi ib1 vga_stage1
Xs2 vdd 0 o1p o1n g1 o2p o2n ib2 vga_stage2

* integrator core as the stage 2 load, held in dump
Xcore vdd 0 o2p o2n gate dump az 0 intp intn vcm ibgm ibcmfb ibservo int_core
Vgate gate 0 0
Vdump dump 0 {vdd}
Vaz az 0 0

* mixer output through 100 ohm each side
Vsp srcp 0 dc 0.9 ac 0.5
Vsn srcn 0 dc 0.9 ac 0.5 180
Rsp srcp inp 100
Rsn srcn inn 100

Vtie tie 0 0
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0


* estimated wire loads between blocks
Cw1 inp 0 20f
Cw2 inn 0 20f
Cw3 o1p 0 20f
Cw4 o1n 0 20f
Cw5 o2p 0 20f
Cw6 o2n 0 20f
Cw7 vcmi 0 20f
Cw8 ib1 0 20f
Cw9 ib2 0 20f
Cw10 vcm 0 20f

.control
set num_threads=1
setplot const
let gain = vector(8)
let outcm = vector(8)
let margin = vector(8)
let vhi = 0
let k = 0

op
let const.vhi = v(vdd)
destroy all

while k < 8
  let b2 = floor(k/4)
  let b1 = floor((k - 4*b2)/2)
  let b0 = k - 4*b2 - 2*b1
  let v2 = b2*vhi
  let v1 = b1*vhi
  let v0 = b0*vhi
  alter vg2 dc = $&v2
  alter vg1 dc = $&v1
  alter vg0 dc = $&v0

  op

  * Vds - Vdsat of every device that must stay saturated
  let worst = 10
  let worst = min(worst, @m.xs1.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs1.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xs1.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs1.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xs1.xmtp.msky130_fd_pr__nfet_01v8[vds] - @m.xs1.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = min(worst, @m.xs1.xmtn.msky130_fd_pr__nfet_01v8[vds] - @m.xs1.xmtn.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = min(worst, @m.xs2.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs2.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xs2.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs2.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xs2.xmtp.msky130_fd_pr__nfet_01v8[vds] - @m.xs2.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = min(worst, @m.xs2.xmtn.msky130_fd_pr__nfet_01v8[vds] - @m.xs2.xmtn.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = min(worst, @m.xbias.xmn2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmn2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmn2b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmn2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmn2c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmn2c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmn2d.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmn2d.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmnm.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnm.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = min(worst, @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmpv1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmpv1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmpv2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmpv2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmpx.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmpx.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmpg.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmpg.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = min(worst, @m.xbias.xmps.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let const.outcm[k] = 500*(v(o2p) + v(o2n))
  let const.margin[k] = 1000*worst

  ac lin 1 10meg 10meg
  let const.gain[k] = db(mag(v(o2p) - v(o2n))/mag(v(inp) - v(inn)))
  destroy all
  let k = k + 1
end

* figures; the worst step, gain and margin are taken by benches/figures.py
let k = 0
while k < 8
  let x = gain[k]
  echo "gain_db_$&k = $&x"
  let x = margin[k]
  echo "vds_margin_mv_$&k = $&x"
  let k = k + 1
end
let k = 0
while k < 8
  let x = outcm[k]
  echo "out_cm_mv_$&k = $&x"
  let k = k + 1
end
.endc
.end
