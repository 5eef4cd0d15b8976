vcmi_loop: vcmi follower loop gain by double injection at the followers' gates

.include ../spice/vga_stage1.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias

* stage 1 with its coupling network is the follower's load, inputs held by the mixer
Xs1 vdd 0 inp inn tie g2 g0 v1p v1n vcmi ib1 vga_stage1
Rsp srcp inp 100
Rsn srcn inn 100
Vsp srcp 0 0.9
Vsn srcn 0 0.9
Vtie tie 0 0
Vg0 g0 0 {vdd}
Vg2 g2 0 {vdd}
Rl1 v1p vdd 100k
Rl2 v1n vdd 100k
XL2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL3 ibgm ibgm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ibcmfb ibcmfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibservo ibservo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads between blocks
Cw1 inp 0 20f
Cw2 inn 0 20f
Cw3 v1p 0 20f
Cw4 v1n 0 20f
Cw7 vcmi 0 20f

.control
set num_threads=1
ac dec 40 1 10g
let tv = -v(xbias.ng)/v(xbias.ng_brk)
alter @v.xbias.vbrk[acmag]=0
alter @i.xbias.ibrk[acmag]=1
ac dec 40 1 10g
let idl = -i(v.xbias.vbrk)
let ti = -idl/(1 + idl)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac dc_gain_db find tdb at=10
meas ac dc_phase find tph at=10
meas ac peak_gain_db max tdb

* A loop that never reaches 0 dB has its phase margin counted as 180 degrees.
let pm_deg = 180
if peak_gain_db > 0
  meas ac fu_hz when tdb=0 fall=1
  meas ac phase_at_fu find tph at=fu_hz
  let pm_deg = 180 + phase_at_fu
else
  let gain_margin_db = -peak_gain_db
  echo gain_margin_db = $&gain_margin_db
end
echo pm_deg = $&pm_deg
.endc

.end
