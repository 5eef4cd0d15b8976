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
XMPX vcmi pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.4 as=10.4 pd=72.58 ps=72.58 $ three loop units, so vcmi recharges the coupling caps quickly at start-up

* start-up
* With no loop current nd1 is low, so MSN is off, MSP pulls st high and MSI
* drags pd down until the loop carries current.
XMSP st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
XMSN st nd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers MSP once nd1 is up
XMSI pd st nd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects start current, off at the operating point
Cst st vss 2f $ estimated wire load

* VGA input common mode
* vcmi is a pair-density Vgs above 0.3 V, which sets the stage 1 tail headroom.
* Three units drive it, because the coupling caps draw about 9 uA from it
* through their 200 kohm resistors at start-up.
XMNX1 vcmi vcmi nx vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ replica unit, same body bias as the stage 1 pair
XMNX2 vcmi vcmi nx vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ replica unit, same body bias as the stage 1 pair
XMNX3 vcmi vcmi nx vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ replica unit, same body bias as the stage 1 pair
XRX1 nx vss vss sky130_fd_pr__res_high_po w=0.69 l=64 $ three 30 kohm in parallel for three units, sets the stage 1 tail headroom near 0.25 V
XRX2 nx vss vss sky130_fd_pr__res_high_po w=0.69 l=64 $ three 30 kohm in parallel for three units, sets the stage 1 tail headroom near 0.25 V
XRX3 nx vss vss sky130_fd_pr__res_high_po w=0.69 l=64 $ three 30 kohm in parallel for three units, sets the stage 1 tail headroom near 0.25 V
XCX vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF decoupling

* integrator common mode, 0.55 of vdd
XRVT vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=106.7 $ 100 kohm
XRVB vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=130.4 $ 122 kohm
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, takes the charge of the dumped integration caps

Cnd1 nd1 vss 5f $ estimated wire load
Cq1 q1 vss 5f $ estimated wire load
Cx2 x2 vss 5f $ estimated wire load
Cpd pd vss 10f $ estimated wire load
Cnrb nrb vss 5f $ estimated wire load
Cpmir pmir vss 5f $ estimated wire load

.ends bias
