cmfb_loop: CMFB loop gain by double injection at vcmfb, dump phase

.param vsrc=0.9

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn tie 0 0 g2 g0 v1p v1n vcmi ib1 vga_stage1
Xs2 vdd 0 v1p v1n g1 v2p v2n ib2 vga_stage2
Xgm vdd 0 v2p v2n gate dump az intp intn hp hn dp dn corrp corrn vfbl vcm ibgm gm_int
Xcmfb vdd 0 dp dn vcm vfbd ibcmfb cmfb
Xservo vdd 0 hp hn corrp corrn az 0 0 vcm ibservo az_servo

* loop break: series probe and current injection on the gm_int side
vbrk vfbl vfbd dc 0 ac 1
ibrk 0 vfbl dc 0 ac 0

* The hold nodes float outside az. The bleeds only set their DC level.
Rbhp hp vcm 1g
Rbhn hn vcm 1g

* estimated wire loads, as in int_core
Chp hp 0 5f
Chn hn 0 5f
Cdp dp 0 5f
Cdn dn 0 5f
Ccorrp corrp 0 10f
Ccorrn corrn 0 10f
Cvcmfb vfbl 0 5f
Cldp intp 0 25f
Cldn intn 0 25f
Cw5 v2p 0 20f
Cw6 v2n 0 20f

Rsp srcp inp 100
Rsn srcn inn 100
Vsp srcp 0 {vsrc}
Vsn srcn 0 {vsrc}
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vtie tie 0 0
Vgate gate 0 0
Vdump dump 0 {vdd}
Vaz az 0 0

.end
