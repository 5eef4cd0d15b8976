noise: whole chain during a window referred to the VGA input at 10 MHz, top gain, a .noise estimate

.include ../spice/int_core.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn tie 0 0 g2 g0 o1p o1n vcmi ib1 vga_stage1
Xs2 vdd 0 o1p o1n g1 o2p o2n ib2 vga_stage2

* integrator core with the gate open
Xcore vdd 0 o2p o2n gate dump az 0 intp intn vcm ibgm ibcmfb ibservo int_core
Vgate gate 0 {vdd}
Vdump dump 0 0
Vaz az 0 0

* comparator input pair as the integrator load
Cldp intp 0 10f
Cldn intn 0 10f

* chokes
* Every node that a cap holds during a window gets its DC level from vcm
* through an inductor, which is open at 10 MHz and adds no noise. The
* integration nodes also sink the small DC difference of the PMOS and NMOS
* steering currents, which in a window only moves the ramp.
Eref vref 0 vcm 0 1
Lip intp vref 1k
Lin intn vref 1k
Lhp xcore.hp vref 1k
Lhn xcore.hn vref 1k
Ldp xcore.dp vref 1k
Ldn xcore.dn vref 1k
* One choke on the sense node, named as in the schematic. The sign-off renames
* it to xcore.xgm_csn for the extracted core, so a second choke under that name
* would sit in parallel with this one and leave the matrix singular.
Lcs xcore.xgm.csn vref 1k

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
Cw11 intp 0 15f
Cw12 intn 0 15f

.control
set num_threads=1

* cap-held nodes, checked against the schematic core after the run
op
let level_intp = v(intp)
let level_intn = v(intn)
let level_hp = v(xcore.hp)
let level_hn = v(xcore.hn)
let level_dp = v(xcore.dp)
let level_dn = v(xcore.dn)
let level_corrp = v(xcore.corrp)
let level_corrn = v(xcore.corrn)
let level_csn = v(xcore.xgm.csn)
print level_intp level_intn level_hp level_hn level_dp level_dn level_corrp level_corrn level_csn

noise v(intp,intn) vsp lin 1 10meg 10meg 1
setplot noise1
let en_nv = 1e9*inoise_spectrum
echo "en_nv = $&en_nv"

* each block's share of the output noise power
print all > noise_devices.txt
shell python3 $ROOT/benches/noise_shares.py noise_devices.txt
.endc
.end
