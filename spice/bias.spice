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
* MN1 runs at the pair units' W/L, but at 8.3 uA against about 13 uA a unit in
* the stage 1 pair, so RB sets the pair's gm up to that current ratio (about
* 1.25 in gm at strong inversion) and not one for one.  MC1 and MC2 hold the
* drains of MN1 and MN2 at the same voltage, which keeps gm x RB within a few
* percent over the supply range.
* The loop current moves by about 1.4% for each mV of Vt between MN1 and MN2
* (K = 8 puts 80 mV across RB), so the replica is sized for area and not for
* current: scaling W and L together keeps the density and the 8.3 uA, and by
* Pelgrom, sigma(dVt) = Avt/sqrt(WL) with Avt 5.46 mV um, MN1 at 135 um2 and
* MN2 at 1080 um2 give 0.5 mV, about 0.7% of the tail currents at 1 sigma.
* More units at L = 0.25 would have cost about 1.6 mA for the same area.
XMN1 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=3.75 ad=10.4 as=10.4 pd=72.58 ps=72.58 $ one replica unit, 2.4/0.25 scaled by 15, 0.47 mV of Vt at 1 sigma
XMC1 q1 q1 nd1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ level shift for the MC2 gate, weak inversion
XMN2A x2 nd1 nrb vss sky130_fd_pr__nfet_01v8_lvt w=72 l=3.75 ad=20.9 as=20.9 pd=144.6 ps=144.6 $ two replica units, K = 8 with XMN2B-D
XMN2B x2 nd1 nrb vss sky130_fd_pr__nfet_01v8_lvt w=72 l=3.75 ad=20.9 as=20.9 pd=144.6 ps=144.6 $ two replica units, K = 8 with XMN2A-D
XMN2C x2 nd1 nrb vss sky130_fd_pr__nfet_01v8_lvt w=72 l=3.75 ad=20.9 as=20.9 pd=144.6 ps=144.6 $ two replica units, K = 8 with XMN2A-D
XMN2D x2 nd1 nrb vss sky130_fd_pr__nfet_01v8_lvt w=72 l=3.75 ad=20.9 as=20.9 pd=144.6 ps=144.6 $ two replica units, K = 8 with XMN2A-D
XMC2 pd q1 x2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cascode, matched to MC1
XRB nrb vss vss sky130_fd_pr__res_high_po w=2.85 l=84 $ 9.6 kohm for 8.3 uA with K = 8, same width as the VGA loads so that they track
* The PMOS units are long for matching (Avt 10.9 mV um, 0.56 mV at 384 um2) and
* at W/L = 6 so that Vdsat stays near 0.2 V and MP1 keeps 300 mV above it at
* every crossing.
XMP1 q1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.9 as=13.9 pd=96.58 ps=96.58 $ loop unit, a 1% error here moves the loop current by about 0.5%
XMP2 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.9 as=13.9 pd=96.58 ps=96.58 $ loop unit, matched to MP1

* loop outputs
XMPV1 ib_vga1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=8 ad=41.8 as=41.8 pd=288.6 ps=288.6 $ three loop units, 25 uA at tt, 0.64 mV against MP2, 0.5% at 1 sigma
XMPV2 ib_vga2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=8 ad=27.8 as=27.8 pd=192.6 ps=192.6 $ two loop units, 17 uA at tt, 0.7 mV against MP2, 0.6% at 1 sigma

* start-up
* With no loop current nd1 is low, so MSN is off, MSP pulls st high and MSI
* pulls pd down until the loop carries current. MSI sinks to vss rather than
* into nd1, because start current in nd1 would turn MSN on before MP1 conducts.
XMSP st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
XMSN st nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ overpowers MSP at the long replica's lower nd1, about 0.49 V
XMSI pd st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start current, off at the operating point
Cst st vss 2f $ estimated wire load

* VGA input common mode
* vr is a pair-density Vgs above about 0.25 V, which sets the stage 1 tail
* headroom. MFA shifts it down by one Vsg and the MFB followers shift it back
* up, so vcmi sits at vr with about 3.5 kohm of output impedance. The coupling
* caps draw several uA from vcmi through their 200 kohm resistors while the
* supply comes up, and the bare replica (about 33 kohm) would sag under that.
XMPR vr pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 1.25 loop units, one for the replica and a quarter for MFA
XMNX vr vr nx vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ replica unit, same body bias as the stage 1 pair
XRX nx vss vss sky130_fd_pr__res_high_po w=0.69 l=64 $ 30 kohm, sets the stage 1 tail headroom near 0.25 V
XMFA ng ng vr vr sky130_fd_pr__pfet_01v8_lvt w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ level shift at a quarter unit, 10% wide to cancel the followers' larger Vsd, own well
XMPK nk pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ quarter loop unit for the level-shift sink
XMNK nk nk vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, because MNS copies it at a lower Vds
XMNS ng nk vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks the MFA current, matched to MNK
XMPX vcmi pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=8 ad=41.8 as=41.8 pd=288.6 ps=288.6 $ three loop units, one per follower
XMFB1 vss ng vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ follower, matched to MFA, own well
XMFB2 vss ng vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ follower, matched to MFA, own well
XMFB3 vss ng vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ follower, matched to MFA, own well
XCX vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF decoupling
XCG ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds ng against the follower Cgs so that vcmi does not peak near 7 MHz

* integrator common mode, near half of vdd
XRVT vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=122.1 $ 114 kohm, same width as XRVB so that the ratio holds over corners
XRVB vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=115 $ 108 kohm, vcm at 0.485 vdd gives the PMOS stack, which needs more than the NMOS one, 25 mV more at 1.62 V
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
