strongarm comparator: decisions 5 mV either side of the threshold, offset from a slow triangle, kickback at the strobe

.param vcm={0.5*vdd} vth=0.143 step=0.5m tper=60n rfloat=1m span=10m

* supply
Vdd vdd 0 {vdd}

* threshold, following the common mode of the integrator stand-in
Bthp refp_s 0 v=v(c)+vth/2
Bthn refn_s 0 v=v(c)-vth/2
Rthp refp_s refp 100
Rthn refn_s refn 100

* integrator output stand-in
* The integration caps hold intp and intn through a strobe, so the inputs come
* through 10 kohm onto MIMs of the integration cap's size, like the
* comparator's own threshold inputs.  The 10 kohm is the same poly resistor as
* theirs, because an ideal one settled faster than the threshold after each
* common-mode step and left the two pairs 4.4 mV apart in common mode at the
* low common-mode read (ss_hot), which the pairs turn into offset.  Strobe k rises at (k + 1/2) tper.  Nine
* fixed levels, each held for two strobes and read at the second, sit 5 mV
* either side of the threshold at three common modes, then a full-scale pair.
* From strobe 18 on a triangle of 0.5 mV a strobe runs from vth-10 mV up to
* vth+10 mV (strobe 58) and back, so det trips once on the way up and once on
* the way down.
Vdiff d 0 pwl(0 {vth-5m}
+ {2*tper} {vth-5m} {2*tper+0.5n} {vth+5m} {4*tper} {vth+5m} {4*tper+0.5n} {vth-5m}
+ {6*tper} {vth-5m} {6*tper+0.5n} {vth+5m} {8*tper} {vth+5m} {8*tper+0.5n} {vth-5m}
+ {10*tper} {vth-5m} {10*tper+0.5n} {vth+5m} {12*tper} {vth+5m} {12*tper+0.5n} {vth-5m}
+ {14*tper} {vth-5m} {14*tper+0.5n} 0.5 {16*tper} 0.5 {16*tper+0.5n} -0.5
+ {18*tper} -0.5 {18*tper+0.5n} {vth-span-step/2}
+ {58.5*tper} {vth+span} {98.5*tper} {vth-span})
Vcmin c 0 pwl(0 {vcm}
+ {6*tper} {vcm} {6*tper+0.5n} {vcm-0.1} {10*tper} {vcm-0.1} {10*tper+0.5n} {vcm+0.1}
+ {14*tper} {vcm+0.1} {14*tper+0.5n} {vcm})
Binp inp_e 0 v=v(c)+v(d)/2
Binn inn_e 0 v=v(c)-v(d)/2
Rinp inp_e inp_f {rfloat}
Rinn inn_e inn_f {rfloat}
XRinp inp_f inp 0 sky130_fd_pr__res_high_po w=0.35 l=10.77 $ 10 kohm, as the threshold inputs
XRinn inn_f inn 0 sky130_fd_pr__res_high_po w=0.35 l=10.77 $ 10 kohm, as the threshold inputs
XCinp inp icm sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, the integration cap
XCinn inn icm sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, the integration cap

* strobe, one 3 ns clock high
Vstrobe strobe 0 pulse(0 {vdd} {tper/2-50p} 100p 100p 2.9n {tper})

Xcmp vdd 0 inp inn refp refn strobe det strongarm

* common-mode node of the integration caps
* Placed after the comparator so that its devices keep their mismatch draws.
XCicm icm 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, the integrator's common-mode cap
XRicm icm 0 0 sky130_fd_pr__res_high_po w=0.35 l=430 $ 400 kohm, its DC path
Cdet det 0 10f

.control
set num_threads=1
save v(det) v(strobe) v(inp) v(inn) v(vdd) v(refp) v(refn) v(xcmp.refp) v(xcmp.refn) v(xcmp.outx) v(xcmp.outy)
tran 0.5n 5.94u

meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2

* fixed levels, read at the end of the second strobe of each
meas tran d0 find v(det) at=93.4n
meas tran d1 find v(det) at=213.4n
meas tran d2 find v(det) at=333.4n
meas tran d3 find v(det) at=453.4n
meas tran d4 find v(det) at=573.4n
meas tran d5 find v(det) at=693.4n
meas tran d6 find v(det) at=813.4n
meas tran d7 find v(det) at=933.4n
meas tran d8 find v(det) at=1053.4n
let below_mid = d0 gt half
let above_mid = d1 gt half
let below_mid_again = d2 gt half
let above_low_cm = d3 gt half
let below_low_cm = d4 gt half
let above_high_cm = d5 gt half
let below_high_cm = d6 gt half
let above_full = d7 gt half
let below_full = d8 gt half
print below_mid above_mid below_mid_again above_low_cm below_low_cm above_high_cm below_high_cm above_full below_full

* decision time of the 5 mV case at mid common mode
meas tran t_rise when v(strobe)=half rise=3
meas tran t_det when v(det)=half rise=1 from=140n
let decide_ps = (t_det - t_rise)*1e12
print decide_ps

* trip points on the triangle
* The strobe that sets det sits at the first level past the trip, so the trip is
* half a step back from it; averaging up and down cancels that half step.
meas tran t_up when v(det)=half rise=1 from=1070n
meas tran t_down when v(det)=half fall=1 from=3.52u
let k_up = floor((t_up - 1110n)/60n)
let k_down = floor((t_down - 1110n)/60n)
let trip_up = -10m + k_up*0.5m
let trip_down = 10m - (k_down - 40)*0.5m
let offset_mv = 1000*(trip_up + trip_down)/2
let hysteresis_mv = 1000*(trip_up - trip_down)
print offset_mv hysteresis_mv

* kickback
* The integration caps hold the inputs through the strobe, so the inputs now
* float on their 2 pF behind 1 Gohm, 5 mV below the threshold.  The kick is
* the change of the input against the threshold, both as seen by the pairs,
* from just before the first strobe to the start of regeneration (outx and
* outy a tenth of the supply apart), after which the input no longer steers the
* decision.  The kick that stays on the caps after the strobe is printed as
* well, and the dump clears it.  The sample is kept across alterparam.
alterparam rfloat=1e9
reset
tran 10p 33n
meas tran vdd_kick find v(vdd) at=1n
let sense = (v(inp) - v(inn)) - (v(xcmp.refp) - v(xcmp.refn))
let parted = abs(v(xcmp.outx) - v(xcmp.outy))
meas tran sense_before find sense at=29.5n
let tenth = vdd_kick/10
meas tran t_decide when parted=tenth rise=1 from=30n
meas tran sense_decide find sense at=t_decide
let kick_mv = 1000*abs(sense_decide - sense_before)
meas tran sense_after find sense at=32.9n
let kick_held_mv = 1000*(sense_after - sense_before)
print kick_mv kick_held_mv
.endc

.end
