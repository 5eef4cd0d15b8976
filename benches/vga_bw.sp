vga_bw: VGA -3 dB bandwidth at top gain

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
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}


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

.save v(inp) v(inn) v(o2p) v(o2n)

.control
set num_threads=1
ac dec 40 1meg 3g
let gdb = db(mag(v(o2p) - v(o2n))/mag(v(inp) - v(inn)))
meas ac gain10_db find gdb at=10meg
let target = gain10_db - 3
meas ac bw_hz when gdb=target fall=last
if bw_hz > 0
  let bw_mhz = bw_hz/1e6
  echo "bw_mhz = $&bw_mhz"
end
.endc
.end
