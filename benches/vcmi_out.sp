vcmi_out: output impedance and step response of the vcmi followers, closed loop

.param istep=2u

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias

* stage 1 with its coupling network is the followers' load, inputs held by the mixer
Xs1 vdd 0 inp inn tie 0 0 g2 g0 v1p v1n vcmi ib1 vga_stage1
Rsp srcp inp 100
Rsn srcn inn 100
Vsp srcp 0 0.9
Vsn srcn 0 0.9
Vtie tie 0 0
Vg0 g0 0 {vdd}
Vg2 g2 0 {vdd}
Rl1 v1p vdd 100k
Rl2 v1n vdd 100k
XL2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL3 ibgm ibgm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ibcmfb ibcmfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibservo ibservo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test current out of vcmi: 1 A of AC, and a step with a 100 ps edge
Iz vcmi 0 dc 0 ac 1 pwl(0 0 100n 0 100.1n {istep})

* estimated wire loads between blocks
Cw1 inp 0 20f
Cw2 inn 0 20f
Cw3 v1p 0 20f
Cw4 v1n 0 20f
Cw7 vcmi 0 20f

.control
set num_threads=1
ac dec 40 1k 10g
let zmag = mag(v(vcmi))
meas ac z_lf find zmag at=1k
meas ac z_max max zmag
let z_lf_kohm = z_lf/1e3
let z_peak_db = 20*log10(z_max/z_lf)
print z_lf_kohm z_peak_db

tran 0.1n 1.1u
meas tran v_before find v(vcmi) at=99n
meas tran v_final avg v(vcmi) from=1u to=1.1u
meas tran v_min min v(vcmi) from=100n to=1.1u
let step_mv = 1e3*(v_before - v_final)
let overshoot_pct = 100*(v_final - v_min)/(v_before - v_final)
let outside = abs(v(vcmi) - v_final) - 0.05*(v_before - v_final)
meas tran t_in when outside=0 fall=last
let settle_ns = 1e9*(t_in - 100n)
print step_mv overshoot_pct settle_ns
wrdata vcmi_step.txt v(vcmi)
.endc
.end
