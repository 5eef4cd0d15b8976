offset: residual offset after start-up auto-zero, over one cycle of 32 gates

.include ../spice/int_core.spice
.param vsrc=0.9 cal=1m

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn az dump blank g2 g0 v1p v1n vcmi ib1 vga_stage1
Xs2 vdd 0 v1p v1n g1 v2p v2n ib2 vga_stage2
Xcore vdd 0 v2p v2n gate dump az full_tail intp intn vcm ibgm ibcmfb ibservo int_core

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

* Dump alone holds the hold nodes at vcm and the inner plates at vcmi, so the
* gate before auto-zero sees the raw offset. The start-up auto-zero runs four
* periods on the full hold-loop tail for three and the small one for the last,
* then 32 gates and the calibration gate.
Vdump dump 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 100n 0 100.1n {vdd} 1180n {vdd} 1180.1n 0)
Vaz az 0 pwl(0 0 100n 0 100.1n {vdd} 1180n {vdd} 1180.1n 0)
Vfull full_tail 0 pwl(0 0 100n 0 100.1n {vdd} 910n {vdd} 910.1n 0)

* blank for three clocks from tx, every period from the start-up auto-zero on
Vblank blank 0 pwl(
+ 0 0 100n 0 100.1n {vdd} 109n {vdd} 109.1n 0 370n 0 370.1n {vdd} 379n {vdd} 379.1n 0
+ 640n 0 640.1n {vdd} 649n {vdd} 649.1n 0 910n 0 910.1n {vdd} 919n {vdd} 919.1n 0
+ 1180n 0 1180.1n {vdd} 1189n {vdd} 1189.1n 0 1450n 0 1450.1n {vdd} 1459n {vdd} 1459.1n 0
+ 1720n 0 1720.1n {vdd} 1729n {vdd} 1729.1n 0 1990n 0 1990.1n {vdd} 1999n {vdd} 1999.1n 0
+ 2260n 0 2260.1n {vdd} 2269n {vdd} 2269.1n 0 2530n 0 2530.1n {vdd} 2539n {vdd} 2539.1n 0
+ 2800n 0 2800.1n {vdd} 2809n {vdd} 2809.1n 0 3070n 0 3070.1n {vdd} 3079n {vdd} 3079.1n 0
+ 3340n 0 3340.1n {vdd} 3349n {vdd} 3349.1n 0 3610n 0 3610.1n {vdd} 3619n {vdd} 3619.1n 0
+ 3880n 0 3880.1n {vdd} 3889n {vdd} 3889.1n 0 4150n 0 4150.1n {vdd} 4159n {vdd} 4159.1n 0
+ 4420n 0 4420.1n {vdd} 4429n {vdd} 4429.1n 0 4690n 0 4690.1n {vdd} 4699n {vdd} 4699.1n 0
+ 4960n 0 4960.1n {vdd} 4969n {vdd} 4969.1n 0 5230n 0 5230.1n {vdd} 5239n {vdd} 5239.1n 0
+ 5500n 0 5500.1n {vdd} 5509n {vdd} 5509.1n 0 5770n 0 5770.1n {vdd} 5779n {vdd} 5779.1n 0
+ 6040n 0 6040.1n {vdd} 6049n {vdd} 6049.1n 0 6310n 0 6310.1n {vdd} 6319n {vdd} 6319.1n 0
+ 6580n 0 6580.1n {vdd} 6589n {vdd} 6589.1n 0 6850n 0 6850.1n {vdd} 6859n {vdd} 6859.1n 0
+ 7120n 0 7120.1n {vdd} 7129n {vdd} 7129.1n 0 7390n 0 7390.1n {vdd} 7399n {vdd} 7399.1n 0
+ 7660n 0 7660.1n {vdd} 7669n {vdd} 7669.1n 0 7930n 0 7930.1n {vdd} 7939n {vdd} 7939.1n 0
+ 8200n 0 8200.1n {vdd} 8209n {vdd} 8209.1n 0 8470n 0 8470.1n {vdd} 8479n {vdd} 8479.1n 0
+ 8740n 0 8740.1n {vdd} 8749n {vdd} 8749.1n 0 9010n 0 9010.1n {vdd} 9019n {vdd} 9019.1n 0
+ 9280n 0 9280.1n {vdd} 9289n {vdd} 9289.1n 0 9550n 0 9550.1n {vdd} 9559n {vdd} 9559.1n 0)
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
