model core: integrator gain, gate timing, compression, loss, pedestal and servo residual from held inputs

* The inputs drive the core's pins directly: the VGA run already has the core
* as its load, so its output is what the core integrates.  vos stands in for
* the chain's offset at the core input and is there from the start, so the
* start-up auto-zero trims it.
.param cm=1.35 vos=0 va=40m vb=250m

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xcore vdd 0 inp inn gate dump az 0 intp intn vcm ibgm ibcmfb ibservo int_core

* comparator input pair and wiring as the load
Cldp intp 0 25f
Cldn intn 0 25f

* Gates rise at 700 ns + 100 ns k, and each level is read 12 ns before a
* gate, ahead of the next held input, because a held input reaches the output
* through the off steering by about 0.4% of its size.  Gate 1 has va across
* the whole gate, gate 2 vb, gate 3 va from 1.5 ns into the gate, gate 4 va
* up to 1.5 ns into it, gate 5 va from 1.5 to 2.5 ns; gates 0, 6 and 7 are
* empty.
Vdiff d 0 pwl(0 0
+ 790n 0 790.1n {va} 810n {va} 810.1n 0
+ 890n 0 890.1n {vb} 910n {vb} 910.1n 0
+ 1001.45n 0 1001.55n {va} 1010n {va} 1010.1n 0
+ 1090n 0 1090.1n {va} 1101.45n {va} 1101.55n 0
+ 1201.45n 0 1201.55n {va} 1202.45n {va} 1202.55n 0)
Rd d 0 1k
Binp srcp 0 v={cm} + ({vos} + v(d))/2
Binn srcn 0 v={cm} - ({vos} + v(d))/2
Rinp srcp inp 10
Rinn srcn inn 10

* start-up auto-zero and dump, then the gates
Vdump dump 0 pwl(0 {vdd} 620n {vdd} 620.1n 0)
Vaz az 0 pwl(0 0 20n 0 20.1n {vdd} 620n {vdd} 620.1n 0)
Vgate gate 0 pwl(0 0
+ 700n 0 700.1n {vdd} 703n {vdd} 703.1n 0
+ 800n 0 800.1n {vdd} 803n {vdd} 803.1n 0
+ 900n 0 900.1n {vdd} 903n {vdd} 903.1n 0
+ 1000n 0 1000.1n {vdd} 1003n {vdd} 1003.1n 0
+ 1100n 0 1100.1n {vdd} 1103n {vdd} 1103.1n 0
+ 1200n 0 1200.1n {vdd} 1203n {vdd} 1203.1n 0
+ 1300n 0 1300.1n {vdd} 1303n {vdd} 1303.1n 0
+ 1400n 0 1400.1n {vdd} 1403n {vdd} 1403.1n 0
+ 8300n 0 8300.1n {vdd} 8303n {vdd} 8303.1n 0)
Cwg gate 0 15f
Cwd dump 0 15f
Cwa az 0 25f

.control
set num_threads=1
save intp intn

* servo: empty gates after trimming vos, early and late in a cycle
alterparam vos=30m
alterparam va=0
alterparam vb=0
reset
tran 0.1n 8400n 0 5n
let vd = v(intp) - v(intn)
meas tran servo_0 find vd at=688n
meas tran servo_1 find vd at=788n
meas tran servo_2 find vd at=1388n
meas tran servo_3 find vd at=1488n
meas tran servo_4 find vd at=8288n
meas tran servo_5 find vd at=8388n
print servo_0 servo_1 servo_2 servo_3 servo_4 servo_5

* signal gates with no offset
alterparam vos=0
alterparam va=40m
alterparam vb=250m
reset
tran 0.1n 1500n 0 5n
let vd = v(intp) - v(intn)
meas tran level_0 find vd at=688n
meas tran level_1 find vd at=788n
meas tran level_2 find vd at=888n
meas tran level_3 find vd at=988n
meas tran level_4 find vd at=1088n
meas tran level_5 find vd at=1188n
meas tran level_6 find vd at=1288n
meas tran level_7 find vd at=1388n
meas tran level_8 find vd at=1488n
print level_0 level_1 level_2 level_3 level_4 level_5 level_6 level_7 level_8
.endc
.end
