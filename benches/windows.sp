windows: 32 gated echoes at top gain, a droop run and the loss per window

.include ../spice/int_core.spice
.param vsrc=0.9 echo=8m

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn az dump 0 g2 g0 v1p v1n vcmi ib1 vga_stage1
Xs2 vdd 0 v1p v1n g1 v2p v2n ib2 vga_stage2
Xcore vdd 0 v2p v2n gate dump az 0 intp intn vcm ibgm ibcmfb ibservo int_core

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

* mixer echo, 8 mV x 1 ns differential, through 100 ohm each side
Rsp srcp inp 100
Rsn srcn inn 100
Vsp srcp 0 pwl(
+ 0 {vsrc} 700n {vsrc} 700.1n {vsrc+echo/2} 701n {vsrc+echo/2} 701.1n {vsrc}
+ 970n {vsrc} 970.1n {vsrc+echo/2} 971n {vsrc+echo/2} 971.1n {vsrc} 1240n {vsrc}
+ 1240.1n {vsrc+echo/2} 1241n {vsrc+echo/2} 1241.1n {vsrc} 1510n {vsrc} 1510.1n {vsrc+echo/2}
+ 1511n {vsrc+echo/2} 1511.1n {vsrc} 1780n {vsrc} 1780.1n {vsrc+echo/2} 1781n {vsrc+echo/2}
+ 1781.1n {vsrc} 2050n {vsrc} 2050.1n {vsrc+echo/2} 2051n {vsrc+echo/2} 2051.1n {vsrc}
+ 2320n {vsrc} 2320.1n {vsrc+echo/2} 2321n {vsrc+echo/2} 2321.1n {vsrc} 2590n {vsrc}
+ 2590.1n {vsrc+echo/2} 2591n {vsrc+echo/2} 2591.1n {vsrc} 2860n {vsrc} 2860.1n {vsrc+echo/2}
+ 2861n {vsrc+echo/2} 2861.1n {vsrc} 3130n {vsrc} 3130.1n {vsrc+echo/2} 3131n {vsrc+echo/2}
+ 3131.1n {vsrc} 3400n {vsrc} 3400.1n {vsrc+echo/2} 3401n {vsrc+echo/2} 3401.1n {vsrc}
+ 3670n {vsrc} 3670.1n {vsrc+echo/2} 3671n {vsrc+echo/2} 3671.1n {vsrc} 3940n {vsrc}
+ 3940.1n {vsrc+echo/2} 3941n {vsrc+echo/2} 3941.1n {vsrc} 4210n {vsrc} 4210.1n {vsrc+echo/2}
+ 4211n {vsrc+echo/2} 4211.1n {vsrc} 4480n {vsrc} 4480.1n {vsrc+echo/2} 4481n {vsrc+echo/2}
+ 4481.1n {vsrc} 4750n {vsrc} 4750.1n {vsrc+echo/2} 4751n {vsrc+echo/2} 4751.1n {vsrc}
+ 5020n {vsrc} 5020.1n {vsrc+echo/2} 5021n {vsrc+echo/2} 5021.1n {vsrc} 5290n {vsrc}
+ 5290.1n {vsrc+echo/2} 5291n {vsrc+echo/2} 5291.1n {vsrc} 5560n {vsrc} 5560.1n {vsrc+echo/2}
+ 5561n {vsrc+echo/2} 5561.1n {vsrc} 5830n {vsrc} 5830.1n {vsrc+echo/2} 5831n {vsrc+echo/2}
+ 5831.1n {vsrc} 6100n {vsrc} 6100.1n {vsrc+echo/2} 6101n {vsrc+echo/2} 6101.1n {vsrc}
+ 6370n {vsrc} 6370.1n {vsrc+echo/2} 6371n {vsrc+echo/2} 6371.1n {vsrc} 6640n {vsrc}
+ 6640.1n {vsrc+echo/2} 6641n {vsrc+echo/2} 6641.1n {vsrc} 6910n {vsrc} 6910.1n {vsrc+echo/2}
+ 6911n {vsrc+echo/2} 6911.1n {vsrc} 7180n {vsrc} 7180.1n {vsrc+echo/2} 7181n {vsrc+echo/2}
+ 7181.1n {vsrc} 7450n {vsrc} 7450.1n {vsrc+echo/2} 7451n {vsrc+echo/2} 7451.1n {vsrc}
+ 7720n {vsrc} 7720.1n {vsrc+echo/2} 7721n {vsrc+echo/2} 7721.1n {vsrc} 7990n {vsrc}
+ 7990.1n {vsrc+echo/2} 7991n {vsrc+echo/2} 7991.1n {vsrc} 8260n {vsrc} 8260.1n {vsrc+echo/2}
+ 8261n {vsrc+echo/2} 8261.1n {vsrc} 8530n {vsrc} 8530.1n {vsrc+echo/2} 8531n {vsrc+echo/2}
+ 8531.1n {vsrc} 8800n {vsrc} 8800.1n {vsrc+echo/2} 8801n {vsrc+echo/2} 8801.1n {vsrc}
+ 9070n {vsrc} 9070.1n {vsrc+echo/2} 9071n {vsrc+echo/2} 9071.1n {vsrc})
Vsn srcn 0 pwl(
+ 0 {vsrc} 700n {vsrc} 700.1n {vsrc-echo/2} 701n {vsrc-echo/2} 701.1n {vsrc}
+ 970n {vsrc} 970.1n {vsrc-echo/2} 971n {vsrc-echo/2} 971.1n {vsrc} 1240n {vsrc}
+ 1240.1n {vsrc-echo/2} 1241n {vsrc-echo/2} 1241.1n {vsrc} 1510n {vsrc} 1510.1n {vsrc-echo/2}
+ 1511n {vsrc-echo/2} 1511.1n {vsrc} 1780n {vsrc} 1780.1n {vsrc-echo/2} 1781n {vsrc-echo/2}
+ 1781.1n {vsrc} 2050n {vsrc} 2050.1n {vsrc-echo/2} 2051n {vsrc-echo/2} 2051.1n {vsrc}
+ 2320n {vsrc} 2320.1n {vsrc-echo/2} 2321n {vsrc-echo/2} 2321.1n {vsrc} 2590n {vsrc}
+ 2590.1n {vsrc-echo/2} 2591n {vsrc-echo/2} 2591.1n {vsrc} 2860n {vsrc} 2860.1n {vsrc-echo/2}
+ 2861n {vsrc-echo/2} 2861.1n {vsrc} 3130n {vsrc} 3130.1n {vsrc-echo/2} 3131n {vsrc-echo/2}
+ 3131.1n {vsrc} 3400n {vsrc} 3400.1n {vsrc-echo/2} 3401n {vsrc-echo/2} 3401.1n {vsrc}
+ 3670n {vsrc} 3670.1n {vsrc-echo/2} 3671n {vsrc-echo/2} 3671.1n {vsrc} 3940n {vsrc}
+ 3940.1n {vsrc-echo/2} 3941n {vsrc-echo/2} 3941.1n {vsrc} 4210n {vsrc} 4210.1n {vsrc-echo/2}
+ 4211n {vsrc-echo/2} 4211.1n {vsrc} 4480n {vsrc} 4480.1n {vsrc-echo/2} 4481n {vsrc-echo/2}
+ 4481.1n {vsrc} 4750n {vsrc} 4750.1n {vsrc-echo/2} 4751n {vsrc-echo/2} 4751.1n {vsrc}
+ 5020n {vsrc} 5020.1n {vsrc-echo/2} 5021n {vsrc-echo/2} 5021.1n {vsrc} 5290n {vsrc}
+ 5290.1n {vsrc-echo/2} 5291n {vsrc-echo/2} 5291.1n {vsrc} 5560n {vsrc} 5560.1n {vsrc-echo/2}
+ 5561n {vsrc-echo/2} 5561.1n {vsrc} 5830n {vsrc} 5830.1n {vsrc-echo/2} 5831n {vsrc-echo/2}
+ 5831.1n {vsrc} 6100n {vsrc} 6100.1n {vsrc-echo/2} 6101n {vsrc-echo/2} 6101.1n {vsrc}
+ 6370n {vsrc} 6370.1n {vsrc-echo/2} 6371n {vsrc-echo/2} 6371.1n {vsrc} 6640n {vsrc}
+ 6640.1n {vsrc-echo/2} 6641n {vsrc-echo/2} 6641.1n {vsrc} 6910n {vsrc} 6910.1n {vsrc-echo/2}
+ 6911n {vsrc-echo/2} 6911.1n {vsrc} 7180n {vsrc} 7180.1n {vsrc-echo/2} 7181n {vsrc-echo/2}
+ 7181.1n {vsrc} 7450n {vsrc} 7450.1n {vsrc-echo/2} 7451n {vsrc-echo/2} 7451.1n {vsrc}
+ 7720n {vsrc} 7720.1n {vsrc-echo/2} 7721n {vsrc-echo/2} 7721.1n {vsrc} 7990n {vsrc}
+ 7990.1n {vsrc-echo/2} 7991n {vsrc-echo/2} 7991.1n {vsrc} 8260n {vsrc} 8260.1n {vsrc-echo/2}
+ 8261n {vsrc-echo/2} 8261.1n {vsrc} 8530n {vsrc} 8530.1n {vsrc-echo/2} 8531n {vsrc-echo/2}
+ 8531.1n {vsrc} 8800n {vsrc} 8800.1n {vsrc-echo/2} 8801n {vsrc-echo/2} 8801.1n {vsrc}
+ 9070n {vsrc} 9070.1n {vsrc-echo/2} 9071n {vsrc-echo/2} 9071.1n {vsrc})

* start-up auto-zero, the echo cycle, a droop run of 32 gates with no echo,
* then a dump and four empty gates that give the offset step at zero
Vdump dump 0 pwl(0 {vdd} 620n {vdd} 620.1n 0 17910n 0 17910.1n {vdd} 18110n {vdd} 18110.1n 0)
Vaz az 0 pwl(0 0 20n 0 20.1n {vdd} 620n {vdd} 620.1n 0)
Vgate gate 0 pwl(
+ 0 0 699.4n 0 699.5n {vdd} 702.4n {vdd} 702.5n 0 969.4n 0
+ 969.5n {vdd} 972.4n {vdd} 972.5n 0 1239.4n 0 1239.5n {vdd} 1242.4n {vdd}
+ 1242.5n 0 1509.4n 0 1509.5n {vdd} 1512.4n {vdd} 1512.5n 0 1779.4n 0
+ 1779.5n {vdd} 1782.4n {vdd} 1782.5n 0 2049.4n 0 2049.5n {vdd} 2052.4n {vdd}
+ 2052.5n 0 2319.4n 0 2319.5n {vdd} 2322.4n {vdd} 2322.5n 0 2589.4n 0
+ 2589.5n {vdd} 2592.4n {vdd} 2592.5n 0 2859.4n 0 2859.5n {vdd} 2862.4n {vdd}
+ 2862.5n 0 3129.4n 0 3129.5n {vdd} 3132.4n {vdd} 3132.5n 0 3399.4n 0
+ 3399.5n {vdd} 3402.4n {vdd} 3402.5n 0 3669.4n 0 3669.5n {vdd} 3672.4n {vdd}
+ 3672.5n 0 3939.4n 0 3939.5n {vdd} 3942.4n {vdd} 3942.5n 0 4209.4n 0
+ 4209.5n {vdd} 4212.4n {vdd} 4212.5n 0 4479.4n 0 4479.5n {vdd} 4482.4n {vdd}
+ 4482.5n 0 4749.4n 0 4749.5n {vdd} 4752.4n {vdd} 4752.5n 0 5019.4n 0
+ 5019.5n {vdd} 5022.4n {vdd} 5022.5n 0 5289.4n 0 5289.5n {vdd} 5292.4n {vdd}
+ 5292.5n 0 5559.4n 0 5559.5n {vdd} 5562.4n {vdd} 5562.5n 0 5829.4n 0
+ 5829.5n {vdd} 5832.4n {vdd} 5832.5n 0 6099.4n 0 6099.5n {vdd} 6102.4n {vdd}
+ 6102.5n 0 6369.4n 0 6369.5n {vdd} 6372.4n {vdd} 6372.5n 0 6639.4n 0
+ 6639.5n {vdd} 6642.4n {vdd} 6642.5n 0 6909.4n 0 6909.5n {vdd} 6912.4n {vdd}
+ 6912.5n 0 7179.4n 0 7179.5n {vdd} 7182.4n {vdd} 7182.5n 0 7449.4n 0
+ 7449.5n {vdd} 7452.4n {vdd} 7452.5n 0 7719.4n 0 7719.5n {vdd} 7722.4n {vdd}
+ 7722.5n 0 7989.4n 0 7989.5n {vdd} 7992.4n {vdd} 7992.5n 0 8259.4n 0
+ 8259.5n {vdd} 8262.4n {vdd} 8262.5n 0 8529.4n 0 8529.5n {vdd} 8532.4n {vdd}
+ 8532.5n 0 8799.4n 0 8799.5n {vdd} 8802.4n {vdd} 8802.5n 0 9069.4n 0
+ 9069.5n {vdd} 9072.4n {vdd} 9072.5n 0 9439.4n 0 9439.5n {vdd} 9442.4n {vdd}
+ 9442.5n 0 9709.4n 0 9709.5n {vdd} 9712.4n {vdd} 9712.5n 0 9979.4n 0
+ 9979.5n {vdd} 9982.4n {vdd} 9982.5n 0 10249.4n 0 10249.5n {vdd} 10252.4n {vdd}
+ 10252.5n 0 10519.4n 0 10519.5n {vdd} 10522.4n {vdd} 10522.5n 0 10789.4n 0
+ 10789.5n {vdd} 10792.4n {vdd} 10792.5n 0 11059.4n 0 11059.5n {vdd} 11062.4n {vdd}
+ 11062.5n 0 11329.4n 0 11329.5n {vdd} 11332.4n {vdd} 11332.5n 0 11599.4n 0
+ 11599.5n {vdd} 11602.4n {vdd} 11602.5n 0 11869.4n 0 11869.5n {vdd} 11872.4n {vdd}
+ 11872.5n 0 12139.4n 0 12139.5n {vdd} 12142.4n {vdd} 12142.5n 0 12409.4n 0
+ 12409.5n {vdd} 12412.4n {vdd} 12412.5n 0 12679.4n 0 12679.5n {vdd} 12682.4n {vdd}
+ 12682.5n 0 12949.4n 0 12949.5n {vdd} 12952.4n {vdd} 12952.5n 0 13219.4n 0
+ 13219.5n {vdd} 13222.4n {vdd} 13222.5n 0 13489.4n 0 13489.5n {vdd} 13492.4n {vdd}
+ 13492.5n 0 13759.4n 0 13759.5n {vdd} 13762.4n {vdd} 13762.5n 0 14029.4n 0
+ 14029.5n {vdd} 14032.4n {vdd} 14032.5n 0 14299.4n 0 14299.5n {vdd} 14302.4n {vdd}
+ 14302.5n 0 14569.4n 0 14569.5n {vdd} 14572.4n {vdd} 14572.5n 0 14839.4n 0
+ 14839.5n {vdd} 14842.4n {vdd} 14842.5n 0 15109.4n 0 15109.5n {vdd} 15112.4n {vdd}
+ 15112.5n 0 15379.4n 0 15379.5n {vdd} 15382.4n {vdd} 15382.5n 0 15649.4n 0
+ 15649.5n {vdd} 15652.4n {vdd} 15652.5n 0 15919.4n 0 15919.5n {vdd} 15922.4n {vdd}
+ 15922.5n 0 16189.4n 0 16189.5n {vdd} 16192.4n {vdd} 16192.5n 0 16459.4n 0
+ 16459.5n {vdd} 16462.4n {vdd} 16462.5n 0 16729.4n 0 16729.5n {vdd} 16732.4n {vdd}
+ 16732.5n 0 16999.4n 0 16999.5n {vdd} 17002.4n {vdd} 17002.5n 0 17269.4n 0
+ 17269.5n {vdd} 17272.4n {vdd} 17272.5n 0 17539.4n 0 17539.5n {vdd} 17542.4n {vdd}
+ 17542.5n 0 17809.4n 0 17809.5n {vdd} 17812.4n {vdd} 17812.5n 0 18379.4n 0
+ 18379.5n {vdd} 18382.4n {vdd} 18382.5n 0 18649.4n 0 18649.5n {vdd} 18652.4n {vdd}
+ 18652.5n 0 18919.4n 0 18919.5n {vdd} 18922.4n {vdd} 18922.5n 0 19189.4n 0
+ 19189.5n {vdd} 19192.4n {vdd} 19192.5n 0)

.control
set num_threads=1
save intp intn
tran 0.1n 19200n 0 5n
let vd = v(intp) - v(intn)

* echo cycle
meas tran v0 find vd at=695n
meas tran v1 find vd at=710n
meas tran v31 find vd at=9065n
meas tran v32 find vd at=9080n

* droop run and the offset step at zero
meas tran d0 find vd at=9435n
meas tran d32 find vd at=17825n
meas tran z0 find vd at=18375n
meas tran z4 find vd at=19195n

* common-mode drift of the integration nodes over the echo cycle
let vc = (v(intp) + v(intn))/2
meas tran c0 find vc at=695n
meas tran c31 find vc at=9065n
let cm_per_window_mv = 1000*(c31 - c0)/31

* step, loss and linearity figures come from benches/figures.py
echo cm_per_window_mv = $&cm_per_window_mv
.endc

.end
