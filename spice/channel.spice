* regal-echo channel, analog top
.include int_core.spice

.subckt channel vdd vss inp inn ibias g0 g1 g2 vthp vthn gate dump az full_tail blank strobe det

xbias vdd vss ibias vcm vcmi ib_vga1 ib_vga2 ib_gm ib_cmfb ib_servo bias
xvga1 vdd vss inp inn az dump blank g2 g0 v1p v1n vcmi ib_vga1 vga_stage1
xvga2 vdd vss v1p v1n g1 v2p v2n ib_vga2 vga_stage2
xcore vdd vss v2p v2n gate dump az full_tail intp intn vcm ib_gm ib_cmfb ib_servo int_core
xcomp vdd vss intp intn vthp vthn strobe det strongarm

* estimated wire loads, signal path
cw_v1p v1p vss 20f
cw_v1n v1n vss 20f
cw_v2p v2p vss 20f
cw_v2n v2n vss 20f
cw_intp intp vss 15f
cw_intn intn vss 15f
cw_det det vss 10f

* estimated wire loads, bias and references
cw_vcm vcm vss 30f
cw_vcmi vcmi vss 30f
cw_ib_vga1 ib_vga1 vss 15f
cw_ib_vga2 ib_vga2 vss 15f
cw_ib_gm ib_gm vss 15f
cw_ib_cmfb ib_cmfb vss 15f
cw_ib_servo ib_servo vss 15f
cw_vthp vthp vss 10f
cw_vthn vthn vss 10f

* estimated wire loads, controls
cw_gate gate vss 15f
cw_dump dump vss 15f
cw_az az vss 25f
cw_strobe strobe vss 15f
cw_g0 g0 vss 10f
cw_g1 g1 vss 10f
cw_g2 g2 vss 10f
.ends channel
