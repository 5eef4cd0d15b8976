tie_release: an echo arriving just before the tie opens must not be stored at the VGA input

.include ../spice/int_core.spice
.param echo=8m

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn tie 0 0 g2 g0 o1p o1n vcmi ib1 vga_stage1
Xs2 vdd 0 o1p o1n g1 o2p o2n ib2 vga_stage2

* integrator core as the stage 2 load, in dump
Xcore vdd 0 o2p o2n gate dump az 0 intp intn vcm ibgm ibcmfb ibservo int_core
Vgate gate 0 0
Vdump dump 0 {vdd}
Vaz az 0 0

* 8 mV x 1 ns differential echo ending 1 ns before the tie opens
Vsp srcp 0 pwl(0 0.9 500n 0.9 500.1n {0.9+echo/2} 501n {0.9+echo/2} 501.1n 0.9)
Vsn srcn 0 pwl(0 0.9 500n 0.9 500.1n {0.9-echo/2} 501n {0.9-echo/2} 501.1n 0.9)
Rsp srcp inp 100
Rsn srcn inn 100

* tie held from the start, released at 502 ns
Vtie tie 0 pwl(0 {vdd} 502n {vdd} 502.1n 0)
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
save o2p o2n

* with the echo, then without it; the difference is what the echo left behind
tran 0.1n 1600n 0 2n
let with_echo = v(o2p) - v(o2n)
alterparam echo=0
reset
tran 0.1n 1600n 0 2n
let without_echo = v(o2p) - v(o2n)
let stored = abs(tran1.with_echo - without_echo)
meas tran stored_peak max stored from=512n to=1600n

* referred to the VGA input at the 30 dB top gain
let stored_mv = stored_peak/31.6*1e3
print stored_mv
.endc
.end
