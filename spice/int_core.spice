* int_core: transconductor, CMFB and auto-zero servo

.subckt int_core vdd vss inp inn gate dump az intp intn vcm ib_gm ib_cmfb ib_servo

xgm vdd vss inp inn gate dump az intp intn hp hn dp dn corrp corrn vcmfb vcm ib_gm gm_int
xcmfb vdd vss dp dn vcm vcmfb ib_cmfb cmfb
xservo vdd vss hp hn corrp corrn az vcm ib_servo az_servo

* estimated wire loads
Chp hp vss 5f
Chn hn vss 5f
Cdp dp vss 5f
Cdn dn vss 5f
Ccorrp corrp vss 10f
Ccorrn corrn vss 10f
Cvcmfb vcmfb vss 5f

.ends int_core
