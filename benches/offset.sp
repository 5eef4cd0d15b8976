offset: residual offset after start-up auto-zero, over one cycle of 32 gates

.include ../spice/int_core.spice
.param vsrc=0.9 cal=1m

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn az g2 g0 v1p v1n vcmi ib1 vga_stage1
Xs2 vdd 0 v1p v1n g1 v2p v2n ib2 vga_stage2
Xcore vdd 0 v2p v2n gate dump az intp intn vcm ibgm ibcmfb ibservo int_core

* comparator input pair as the integrator load
Cldp intp 0 10f
Cldn intn 0 10f

* estimated wire loads between blocks
Cw1 inp 0 20f
Cw2 inn 0 20f
Cw3 v1p 0 20f
Cw4 v1n 0 20f
Cw5 v2p 0 20f
Cw6 v2n 0 20f
Cw7 intp 0 15f
Cw8 intn 0 15f
Cw9 vcm 0 30f

* top gain
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}

* mixer output with no echo, 100 ohm each side; a 1 mV x 10 ns pulse around
* the last gate calibrates the step per millivolt at the VGA input
Rsp srcp inp 100
Rsn srcn inn 100
Vsp srcp 0 pwl(0 {vsrc} 9727n {vsrc} 9727.1n {vsrc+cal/2} 9737n {vsrc+cal/2} 9737.1n {vsrc})
Vsn srcn 0 pwl(0 {vsrc} 9727n {vsrc} 9727.1n {vsrc-cal/2} 9737n {vsrc-cal/2} 9737.1n {vsrc})

* The hold caps start equal, so the gate before auto-zero sees the raw offset.
.ic v(xcore.hp)={0.5*vdd} v(xcore.hn)={0.5*vdd}

* one gate before auto-zero, start-up auto-zero of four periods, 32 gates,
* then the calibration gate
Vdump dump 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 100n 0 100.1n {vdd} 1180n {vdd} 1180.1n 0)
Vaz az 0 pwl(0 0 100n 0 100.1n {vdd} 1180n {vdd} 1180.1n 0)
Vgate gate 0 pwl(
+ 0 0 59.4n 0 59.5n {vdd} 62.4n {vdd} 62.5n 0 1299.4n 0
+ 1299.5n {vdd} 1302.4n {vdd} 1302.5n 0 1569.4n 0 1569.5n {vdd} 1572.4n {vdd}
+ 1572.5n 0 1839.4n 0 1839.5n {vdd} 1842.4n {vdd} 1842.5n 0 2109.4n 0
+ 2109.5n {vdd} 2112.4n {vdd} 2112.5n 0 2379.4n 0 2379.5n {vdd} 2382.4n {vdd}
+ 2382.5n 0 2649.4n 0 2649.5n {vdd} 2652.4n {vdd} 2652.5n 0 2919.4n 0
+ 2919.5n {vdd} 2922.4n {vdd} 2922.5n 0 3189.4n 0 3189.5n {vdd} 3192.4n {vdd}
+ 3192.5n 0 3459.4n 0 3459.5n {vdd} 3462.4n {vdd} 3462.5n 0 3729.4n 0
+ 3729.5n {vdd} 3732.4n {vdd} 3732.5n 0 3999.4n 0 3999.5n {vdd} 4002.4n {vdd}
+ 4002.5n 0 4269.4n 0 4269.5n {vdd} 4272.4n {vdd} 4272.5n 0 4539.4n 0
+ 4539.5n {vdd} 4542.4n {vdd} 4542.5n 0 4809.4n 0 4809.5n {vdd} 4812.4n {vdd}
+ 4812.5n 0 5079.4n 0 5079.5n {vdd} 5082.4n {vdd} 5082.5n 0 5349.4n 0
+ 5349.5n {vdd} 5352.4n {vdd} 5352.5n 0 5619.4n 0 5619.5n {vdd} 5622.4n {vdd}
+ 5622.5n 0 5889.4n 0 5889.5n {vdd} 5892.4n {vdd} 5892.5n 0 6159.4n 0
+ 6159.5n {vdd} 6162.4n {vdd} 6162.5n 0 6429.4n 0 6429.5n {vdd} 6432.4n {vdd}
+ 6432.5n 0 6699.4n 0 6699.5n {vdd} 6702.4n {vdd} 6702.5n 0 6969.4n 0
+ 6969.5n {vdd} 6972.4n {vdd} 6972.5n 0 7239.4n 0 7239.5n {vdd} 7242.4n {vdd}
+ 7242.5n 0 7509.4n 0 7509.5n {vdd} 7512.4n {vdd} 7512.5n 0 7779.4n 0
+ 7779.5n {vdd} 7782.4n {vdd} 7782.5n 0 8049.4n 0 8049.5n {vdd} 8052.4n {vdd}
+ 8052.5n 0 8319.4n 0 8319.5n {vdd} 8322.4n {vdd} 8322.5n 0 8589.4n 0
+ 8589.5n {vdd} 8592.4n {vdd} 8592.5n 0 8859.4n 0 8859.5n {vdd} 8862.4n {vdd}
+ 8862.5n 0 9129.4n 0 9129.5n {vdd} 9132.4n {vdd} 9132.5n 0 9399.4n 0
+ 9399.5n {vdd} 9402.4n {vdd} 9402.5n 0 9669.4n 0 9669.5n {vdd} 9672.4n {vdd}
+ 9672.5n 0 9729.4n 0 9729.5n {vdd} 9732.4n {vdd} 9732.5n 0)

.control
set num_threads=1
save intp intn
tran 0.1n 9745n 0 20n
let vd = v(intp) - v(intn)
meas tran p0 find vd at=55n
meas tran p1 find vd at=70n
meas tran r0 find vd at=9665n
meas tran r1 find vd at=9680n
meas tran c0 find vd at=9725n
meas tran c1 find vd at=9740n
let residual_step = r1 - r0
let step_per_mv = c1 - c0 - residual_step
let residual_mv = residual_step/step_per_mv
let before_az_mv = (p1 - p0)/step_per_mv
let cal_step_mv = 1000*step_per_mv
echo cal_step_mv = $&cal_step_mv
echo before_az_mv = $&before_az_mv
echo residual_mv = $&residual_mv
.endc

.end
