headroom: Vds - Vdsat of the core's top sources, steering devices and sinks at a full integrated swing

* The drawn core renumbers its devices, so this bench wires the schematic
* leaves as int_core does and reads the devices there.
.param swing=0.3

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias

xgm vdd 0 inp inn gate dump az intp intn hp hn dp dn corrp corrn vcmfb vcm ibgm gm_int
xcmfb vdd 0 dp dn vcm vcmfb ibcmfb cmfb
xservo vdd 0 hp hn corrp corrn az 0 0 vcm ibservo az_servo
Cldp intp 0 25f
Cldn intn 0 25f

* Gm input at the VGA output common mode, 0.45 V below vdd, through 1 kohm.
* A 0.3 V step held for a 30 ns gate integrates about 0.45 V, more than the
* 32-window output at any corner.
Rinp srcp inp 1k
Rinn srcn inn 1k
Vinp srcp 0 pwl(0 {vdd-0.45} 690n {vdd-0.45} 690.1n {vdd-0.45+swing/2})
Vinn srcn 0 pwl(0 {vdd-0.45} 690n {vdd-0.45} 690.1n {vdd-0.45-swing/2})

* start-up auto-zero and dump, then one long gate
Vdump dump 0 pwl(0 {vdd} 620n {vdd} 620.1n 0)
Vaz az 0 pwl(0 0 20n 0 20.1n {vdd} 620n {vdd} 620.1n 0)
Vgate gate 0 pwl(0 0 699.9n 0 700n {vdd} 730n {vdd} 730.1n 0)

.control
set num_threads=1
save intp intn
+ @m.xgm.xmfp.msky130_fd_pr__pfet_01v8[vds] @m.xgm.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xgm.xmfn.msky130_fd_pr__pfet_01v8[vds] @m.xgm.xmfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xgm.xmqp.msky130_fd_pr__pfet_01v8[vds] @m.xgm.xmqp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xgm.xmqn.msky130_fd_pr__pfet_01v8[vds] @m.xgm.xmqn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xgm.xpip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xpip.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xgm.xpin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xpin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xgm.xnip.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xnip.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xgm.xnin.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xnin.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xgm.xmkp.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xmkp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xgm.xmkn.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xmkn.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1n 735n 0 5n

let swing_out = v(intp) - v(intn)
meas tran out_v find swing_out at=729n
let out_mv = 1000*out_v
echo out_mv = $&out_mv

* margins late in the gate
let m_xmfp = 1000*(abs(@m.xgm.xmfp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xmfp.msky130_fd_pr__pfet_01v8[vdsat]))
meas tran margin_xmfp_mv find m_xmfp at=729n
let m_xmfn = 1000*(abs(@m.xgm.xmfn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xmfn.msky130_fd_pr__pfet_01v8[vdsat]))
meas tran margin_xmfn_mv find m_xmfn at=729n
let m_xmqp = 1000*(abs(@m.xgm.xmqp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xmqp.msky130_fd_pr__pfet_01v8[vdsat]))
meas tran margin_xmqp_mv find m_xmqp at=729n
let m_xmqn = 1000*(abs(@m.xgm.xmqn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xmqn.msky130_fd_pr__pfet_01v8[vdsat]))
meas tran margin_xmqn_mv find m_xmqn at=729n
let m_xpip = 1000*(abs(@m.xgm.xpip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xpip.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
meas tran margin_xpip_mv find m_xpip at=729n
let m_xpin = 1000*(abs(@m.xgm.xpin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xpin.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
meas tran margin_xpin_mv find m_xpin at=729n
let m_xnip = 1000*(abs(@m.xgm.xnip.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xnip.msky130_fd_pr__nfet_01v8[vdsat]))
meas tran margin_xnip_mv find m_xnip at=729n
let m_xnin = 1000*(abs(@m.xgm.xnin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xnin.msky130_fd_pr__nfet_01v8[vdsat]))
meas tran margin_xnin_mv find m_xnin at=729n
let m_xmkp = 1000*(abs(@m.xgm.xmkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xmkp.msky130_fd_pr__nfet_01v8[vdsat]))
meas tran margin_xmkp_mv find m_xmkp at=729n
let m_xmkn = 1000*(abs(@m.xgm.xmkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xmkn.msky130_fd_pr__nfet_01v8[vdsat]))
meas tran margin_xmkn_mv find m_xmkn at=729n
.endc

.end
