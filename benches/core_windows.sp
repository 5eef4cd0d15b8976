core_windows: 32 gated pulses straight into the drawn integrator core

.include ../spice/int_core.spice
.include ../spice/bias.spice
.param amp=125m

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xcore vdd 0 inp inn gate dump az 0 intp intn vcm ibgm ibcmfb ibservo int_core

* comparator input pair and wiring as the integrator load
Cldp intp 0 25f
Cldn intn 0 25f

* The pulse stands in for the VGA output, at its common mode 0.45 V below vdd.
* 125 mV for 2 ns is the 250 mV ns that one echo leaves at the Gm input.
* It is fed through 1.2 kohm, the stage 2 load.
Vinp srcp 0 pulse({vdd-0.45} {vdd-0.45+amp/2} 700n 0.1n 0.1n 1.9n 270n)
Vinn srcn 0 pulse({vdd-0.45} {vdd-0.45-amp/2} 700n 0.1n 0.1n 1.9n 270n)
Rinp srcp inp 1.2k
Rinn srcn inn 1.2k

* start-up auto-zero and dump, then a gate every 270 ns
Vdump dump 0 pwl(0 {vdd} 620n {vdd} 620.1n 0)
Vaz az 0 pwl(0 0 20n 0 20.1n {vdd} 620n {vdd} 620.1n 0)
Vgate gate 0 pulse(0 {vdd} 699.4n 0.1n 0.1n 2.9n 270n)

.control
set num_threads=1
save intp intn
tran 0.1n 9085n 0 5n
let vd = v(intp) - v(intn)
meas tran v0 find vd at=695n
meas tran v1 find vd at=710n
meas tran v32 find vd at=9080n
let step1_mv = 1000*(v1 - v0)
let out32_mv = 1000*(v32 - v0)
let linearity_error_pct = 100*abs(out32_mv - 32*step1_mv)/(32*step1_mv)
echo step1_mv = $&step1_mv
echo out32_mv = $&out32_mv
echo linearity_error_pct = $&linearity_error_pct
.endc

.end
