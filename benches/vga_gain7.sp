vga_gain7: VGA gain at code 7 against the mismatch-free gain of the same corner

.include ../spice/int_core.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1b ib2b ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn tie 0 0 g2 g0 o1p o1n vcmi ib1 vga_stage1
Xs2 vdd 0 o1p o1n g1 o2p o2n ib2 vga_stage2

* tail references, read through zero-volt sources
Vib1 ib1b ib1 0
Vib2 ib2b ib2 0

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

.control
set num_threads=1
setplot const
let run = vector(6)

* this sample, then the same corner without mismatch
let pass = 0
while pass < 2
  op
  let const.run[3*pass] = i(vib1)
  let const.run[3*pass + 1] = i(vib2)
  ac lin 1 10meg 10meg
  let const.run[3*pass + 2] = db(mag(v(o2p) - v(o2n))/mag(v(inp) - v(inn)))
  destroy all
  alterparam mc_mm_switch=0
  reset
  let pass = pass + 1
end

let gain_db = run[2]
let nominal_db = run[5]
let gain_dev_db = gain_db - nominal_db
let ib1_ua = 1e6*run[0]
let ib2_ua = 1e6*run[1]
let ib1_dev_pct = 100*(run[0]/run[3] - 1)
let ib2_dev_pct = 100*(run[1]/run[4] - 1)
print gain_db nominal_db gain_dev_db ib1_ua ib2_ua ib1_dev_pct ib2_dev_pct
.endc
.end
