* bias: gm-R replica loop for the VGA tails, mirrored bench current, vcm and vcmi

.subckt bias vdd vss ibias vcm vcmi ib_vga1 ib_vga2 ib_gm ib_cmfb ib_servo

* bench current into mirrors for the integrator blocks
XMNI ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input diode, 20 uA at about 5 uA/um
XMNM pmir ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of ibias, 10 uA into the PMOS diode
XMPD pmir pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode, long for output resistance
XMPG ib_gm pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, copy of the diode
XMPC ib_cmfb pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, copy of the diode
XMPS ib_servo pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, copy of the diode

* gm-R loop
* MN1 runs at the VGA pairs' current density, so its gm, and theirs, is set by RB.
* MC1 and MC2 hold the drains of MN1 and MN2 at the same voltage, which keeps
* gm x RB within a few percent over the supply range.
XMN1 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ replica unit of the VGA pair devices, 8.3 uA at tt
XMC1 q1 q1 nd1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ level shift for the MC2 gate, weak inversion
XMN2A x2 nd1 nrb vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ four units of the replica, K = 4
XMN2B x2 nd1 nrb vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ four units of the replica, K = 4
XMN2C x2 nd1 nrb vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ four units of the replica, K = 4
XMN2D x2 nd1 nrb vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ four units of the replica, K = 4
XMC2 pd q1 x2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cascode, matched to MC1
XRB nrb vss vss sky130_fd_pr__res_high_po w=2.85 l=60.1 $ 7 kohm, same width as the VGA loads so that they track
XMP1 q1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ loop unit, long for output resistance
XMP2 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ loop unit, matched to MP1

* loop outputs
XMPV1 ib_vga1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.4 as=10.4 pd=72.58 ps=72.58 $ three loop units, 25 uA at tt
XMPV2 ib_vga2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two loop units, 17 uA at tt

* start-up
* With no loop current nd1 is low, so MSN is off, MSP pulls st high and MSI
* pulls pd down until the loop carries current. MSI sinks to vss rather than
* into nd1, because start current in nd1 would turn MSN on before MP1 conducts.
XMSP st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
XMSN st nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers MSP once nd1 is up
XMSI pd st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start current, off at the operating point
Cst st vss 2f $ estimated wire load

* VGA input common mode
* vr is a pair-density Vgs above about 0.25 V, which sets the stage 1 tail
* headroom. MFA shifts it down by one Vsg and the MFB followers shift it back
* up, so vcmi sits at vr with about 3.5 kohm of output impedance. The coupling
* caps draw several uA from vcmi through their 200 kohm resistors while the
* supply comes up, and the bare replica (about 33 kohm) would sag under that.
XMPR vr pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.25 loop units, one for the replica and a quarter for MFA
XMNX vr vr nx vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ replica unit, same body bias as the stage 1 pair
XRX nx vss vss sky130_fd_pr__res_high_po w=0.69 l=64 $ 30 kohm, sets the stage 1 tail headroom near 0.25 V
XMFA ng ng vr vr sky130_fd_pr__pfet_01v8_lvt w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ level shift at a quarter unit, 10% wide to cancel the followers' larger Vsd, own well
XMPK nk pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ quarter loop unit for the level-shift sink
XMNK nk nk vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, because MNS copies it at a lower Vds
XMNS ng nk vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks the MFA current, matched to MNK
XMPX vcmi pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.4 as=10.4 pd=72.58 ps=72.58 $ three loop units, one per follower
XMFB1 vss ng vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ follower, matched to MFA, own well
XMFB2 vss ng vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ follower, matched to MFA, own well
XMFB3 vss ng vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ follower, matched to MFA, own well
XCX vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF decoupling
XCG ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds ng against the follower Cgs so that vcmi does not peak near 7 MHz

* integrator common mode, half of vdd
XRVT vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=118.55 $ 111 kohm, matched to XRVB
XRVB vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=118.55 $ 111 kohm, vcm at half of vdd leaves the PMOS steering its headroom at 1.62 V
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, takes the charge of the dumped integration caps

Cnd1 nd1 vss 5f $ estimated wire load
Cq1 q1 vss 5f $ estimated wire load
Cx2 x2 vss 5f $ estimated wire load
Cpd pd vss 10f $ estimated wire load
Cnrb nrb vss 5f $ estimated wire load
Cpmir pmir vss 5f $ estimated wire load
Cvr vr vss 5f $ estimated wire load
Cng ng vss 5f $ estimated wire load
Cnk nk vss 5f $ estimated wire load

.ends bias
