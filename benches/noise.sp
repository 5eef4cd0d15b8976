noise: input-referred noise at 10 MHz, top gain

.include ../spice/int_core.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn tie g2 g0 o1p o1n vcmi ib1 vga_stage1
Xs2 vdd 0 o1p o1n g1 o2p o2n ib2 vga_stage2

* integrator core as the stage 2 load, with the gate open
Xcore vdd 0 o2p o2n gate dump az intp intn vcm ibgm ibcmfb ibservo int_core
Vgate gate 0 {vdd}
Vdump dump 0 0
Vaz az 0 0

* mixer output, driven on one side for .noise
Vsp srcp 0 dc 0.9 ac 1
Vsn srcn 0 dc 0.9
* source resistors are kept out of the figure
Rsp srcp inp 100 noisy=0
Rsn srcn inn 100 noisy=0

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

.control
set num_threads=1
noise v(o2p,o2n) vsp lin 1 10meg 10meg
setplot noise1
let en_nv = 1e9*inoise_spectrum
echo "en_nv = $&en_nv"
.endc
.end
