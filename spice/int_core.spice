* int_core: transconductor, CMFB and auto-zero servo

.subckt int_core vdd vss inp inn gate dump az full_tail intp intn vcm ib_gm ib_cmfb ib_servo

xgm vdd vss inp inn gate dump az intp intn hp hn dp dn corrp corrn vcmfb vcm ib_gm gm_int
xcmfb vdd vss dp dn vcm vcmfb ib_cmfb cmfb
xservo vdd vss hp hn corrp corrn az dump full_tail vcm ib_servo az_servo

.ends int_core
