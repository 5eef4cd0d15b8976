icm_loop: integration common-mode loop gain by double injection at icm, between gates

.include ../spice/int_core.spice
.include ../spice/bias.spice
.include ../spice/vga_stage1.spice
.include ../spice/vga_stage2.spice
.include ../spice/cmfb.spice
.include ../spice/az_servo.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn tie 0 0 g2 g0 o1p o1n vcmi ib1 vga_stage1
Xs2 vdd 0 o1p o1n g1 o2p o2n ib2 vga_stage2

* integrator core between gates, where the loop spends all but 3 ns of a
* period and the integration nodes float on their caps
Xcore vdd 0 o2p o2n gate dump az 0 intp intn vcm ibgm ibcmfb ibservo int_core
Vgate gate 0 0
Vdump dump 0 0
Vaz az 0 0

* comparator input pair as the integrator load
Cldp intp 0 10f
Cldn intn 0 10f

* chokes
* Every node that a cap holds during a window gets its DC level from vcm
* through an inductor, which is open from 1 kHz up.
Eref vref 0 vcm 0 1
Lip intp vref 1g
Lin intn vref 1g
Lhp xcore.hp vref 1g
Lhn xcore.hn vref 1g
Ldp xcore.dp vref 1g
Ldn xcore.dn vref 1g
Lcs xcore.xgm.csn vref 1g

* mixer output
Vsp srcp 0 0.9
Vsn srcn 0 0.9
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
Cw11 intp 0 15f
Cw12 intn 0 15f

.end
