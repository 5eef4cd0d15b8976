servo_loop: auto-zero servo loop gains by double injection at corrp and corrn, az phase, on both hold-loop tails

.param vsrc=0.9

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn az dump 0 g2 g0 v1p v1n vcmi ib1 vga_stage1
Xs2 vdd 0 v1p v1n g1 v2p v2n ib2 vga_stage2
Xgm vdd 0 v2p v2n gate dump az intp intn hp hn dp dn cpl cnl vcmfb vcm ibgm gm_int
Xcmfb vdd 0 dp dn vcm vcmfb ibcmfb cmfb
Xservo vdd 0 hp hn cpd cnd az 0 full_tail vcm ibservo az_servo

* loop break at both correction outputs, probes on the gm_int side
Vpp cpl cpd dc 0 ac 1
Vpn cnl cnd dc 0 ac 1 180
Ipp 0 cpl dc 0 ac 0
Ipn 0 cnl dc 0 ac 0

* The dump and hold nodes float in one phase or the other, and the bleeds only
* set their DC level. The dump bleeds are set to the dump-phase operating point
* before the az-phase loop is measured, because the CMFB output is frozen
* during az at the value that nulled the dump current.
Rbdp dp bdp 1g
Rbdn dn bdn 1g
Vbdp bdp 0 dc 0.9
Vbdn bdn 0 dc 0.9
Rbhp hp vcm 1g
Rbhn hn vcm 1g

* estimated wire loads, as in int_core
Chp hp 0 5f
Chn hn 0 5f
Cdp dp 0 5f
Cdn dn 0 5f
Ccorrp cpl 0 10f
Ccorrn cnl 0 10f
Cvcmfb vcmfb 0 5f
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
Vgate gate 0 0
Vdump dump 0 {vdd}
Vaz az 0 0
Vfull full_tail 0 0

.control
set num_threads=1

* dump-phase operating point, then az with the dump nodes held there
op
let dpop = v(dp)
let dnop = v(dn)
let vddop = v(vdd)
alter vbdp dc = dpop
alter vbdn dc = dnop
alter vaz dc = vddop

* differential loop, small tail
alter @vpp[acmag]=1
alter @vpn[acmag]=1
alter @vpn[acphase]=180
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter @ipn[acphase]=0
ac dec 40 1k 10g
let tv = -(v(cpd) - v(cnd))/(v(cpl) - v(cnl))
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=1
alter @ipn[acphase]=180
ac dec 40 1k 10g
let idl = (-i(vpp) + i(vpn))/2
let ti = -idl/(1 + idl)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac dm_small_dc_gain_db find tdb at=1k
meas ac dm_small_fu_hz when tdb=0 fall=1
meas ac dm_small_phase find tph at=dm_small_fu_hz
let pm_dm_small = 180 + dm_small_phase
echo pm_dm_small_deg = $&pm_dm_small

* common-mode loop, small tail
alter @vpp[acmag]=1
alter @vpn[acmag]=1
alter @vpn[acphase]=0
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter @ipn[acphase]=0
ac dec 40 1k 10g
let tvc = -(v(cpd) + v(cnd))/(v(cpl) + v(cnl))
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=1
ac dec 40 1k 10g
let idlc = (-i(vpp) - i(vpn))/2
let tic = -idlc/(1 + idlc)
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180*cph(tc)/pi
meas ac cm_small_dc_gain_db find tcdb at=1k
meas ac cm_small_fu_hz when tcdb=0 fall=1
meas ac cm_small_phase find tcph at=cm_small_fu_hz
let pm_cm_small = 180 + cm_small_phase
echo pm_cm_small_deg = $&pm_cm_small

* the same on the full tail of the start-up auto-zero
setplot op1
alter vfull dc = vddop

* differential loop, full tail
alter @vpp[acmag]=1
alter @vpn[acmag]=1
alter @vpn[acphase]=180
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter @ipn[acphase]=0
ac dec 40 1k 10g
let tv = -(v(cpd) - v(cnd))/(v(cpl) - v(cnl))
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=1
alter @ipn[acphase]=180
ac dec 40 1k 10g
let idl = (-i(vpp) + i(vpn))/2
let ti = -idl/(1 + idl)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac dm_full_dc_gain_db find tdb at=1k
meas ac dm_full_fu_hz when tdb=0 fall=1
meas ac dm_full_phase find tph at=dm_full_fu_hz
let pm_dm_full = 180 + dm_full_phase
echo pm_dm_full_deg = $&pm_dm_full

* common-mode loop, full tail
alter @vpp[acmag]=1
alter @vpn[acmag]=1
alter @vpn[acphase]=0
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter @ipn[acphase]=0
ac dec 40 1k 10g
let tvc = -(v(cpd) + v(cnd))/(v(cpl) + v(cnl))
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=1
ac dec 40 1k 10g
let idlc = (-i(vpp) - i(vpn))/2
let tic = -idlc/(1 + idlc)
let tc = (ac7.tvc*tic - 1)/(ac7.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180*cph(tc)/pi
meas ac cm_full_dc_gain_db find tcdb at=1k
meas ac cm_full_fu_hz when tcdb=0 fall=1
meas ac cm_full_phase find tcph at=cm_full_fu_hz
let pm_cm_full = 180 + cm_full_phase
echo pm_cm_full_deg = $&pm_cm_full

* worst of the four
let pm_deg = ac2.pm_dm_small
if ac4.pm_cm_small < pm_deg
  let pm_deg = ac4.pm_cm_small
end
if ac6.pm_dm_full < pm_deg
  let pm_deg = ac6.pm_dm_full
end
if pm_cm_full < pm_deg
  let pm_deg = pm_cm_full
end
echo pm_deg = $&pm_deg
.endc

.end
