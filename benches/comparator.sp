strongarm comparator: decisions 5 mV either side of the threshold, offset from a slow triangle

.param vcm={0.5*vdd} vth=0.2 step=1m tper=6n

* supply
Vdd vdd 0 {vdd}

* threshold, following the common mode of the integrator stand-in
Bthp refp_s 0 v=v(c)+vth/2
Bthn refn_s 0 v=v(c)-vth/2
Rthp refp_s refp 100
Rthn refn_s refn 100

* integrator output stand-in
* Strobe k rises at 6k+3 ns.  Strobes 0 to 8 see fixed levels, 5 mV either side
* of the threshold at three common modes, then a full-scale pair.  Strobes 9 to
* 129 see a triangle of 1 mV a strobe from vth-30 mV up to vth+30 mV and back, so
* det trips once on the way up and once on the way down.
Vdiff d 0 pwl(0 {vth-5m}
+ 6.5n {vth-5m} 7n {vth+5m} 12.5n {vth+5m} 13n {vth-5m}
+ 18.5n {vth-5m} 19n {vth+5m} 24.5n {vth+5m} 25n {vth-5m}
+ 30.5n {vth-5m} 31n {vth+5m} 36.5n {vth+5m} 37n {vth-5m}
+ 42.5n {vth-5m} 43n 0.5 48.5n 0.5 49n -0.5
+ 54.5n -0.5 55n {vth-30m-step/3}
+ {57n+30*tper} {vth} {57n+60*tper} {vth+30m} {57n+120*tper} {vth-30m})
Vcmin c 0 pwl(0 {vcm}
+ 18.5n {vcm} 19n {vcm-0.1} 30.5n {vcm-0.1} 31n {vcm+0.1} 42.5n {vcm+0.1} 43n {vcm})
Binp inp_e 0 v=v(c)+v(d)/2
Binn inn_e 0 v=v(c)-v(d)/2
Rinp inp_e inp 100
Rinn inn_e inn 100
Cinp inp 0 2p
Cinn inn 0 2p

* strobe, one 3 ns clock high
Vstrobe strobe 0 pulse(0 {vdd} 2.95n 100p 100p 2.9n {tper})

Xcmp vdd 0 inp inn refp refn strobe det strongarm
Cdet det 0 10f

.control
set num_threads=1
save v(det) v(strobe) v(inp) v(inn) v(vdd)
tran 50p 783n

meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2

* fixed levels, read at the end of each strobe
meas tran d0 find v(det) at=5.9n
meas tran d1 find v(det) at=11.9n
meas tran d2 find v(det) at=17.9n
meas tran d3 find v(det) at=23.9n
meas tran d4 find v(det) at=29.9n
meas tran d5 find v(det) at=35.9n
meas tran d6 find v(det) at=41.9n
meas tran d7 find v(det) at=47.9n
meas tran d8 find v(det) at=53.9n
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
meas tran t_rise when v(strobe)=half rise=2
meas tran t_det when v(det)=half rise=1
let decide_ps = (t_det - t_rise)*1e12
print decide_ps

* trip points on the triangle
* The strobe that sets det sits at the first level past the trip, so the trip is
* half a step back from it; averaging up and down cancels that half step.
meas tran t_up when v(det)=half rise=1 from=56n
meas tran t_down when v(det)=half fall=1 from=417n
let k_up = floor((t_up - 57n)/6n)
let k_down = floor((t_down - 57n)/6n)
let trip_up = -30m + k_up*1m
let trip_down = 30m - (k_down - 60)*1m
let offset_mv = 1000*(trip_up + trip_down)/2
let hysteresis_mv = 1000*(trip_up - trip_down)
print offset_mv hysteresis_mv
.endc

.end
