gmr_loop: gm-R bias loop gain by double injection at the gate of MP1

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias

* VGA tails and integrator mirrors as diode loads at their own currents
XL1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL3 ibgm ibgm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ibcmfb ibcmfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibservo ibservo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rvcmi vcmi 0 1g

.control
set num_threads=1
ac dec 40 1 10g
let tv = -v(xbias.pd)/v(xbias.pd_brk)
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

* The loop is a positive one with a gain under unity, so it may never cross
* 0 dB. Its phase margin is then counted as 180 degrees and the gain margin
* is the distance of the peak gain from 0 dB.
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
