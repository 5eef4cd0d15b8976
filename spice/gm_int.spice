* gm_int: degenerated folded transconductor with three-way output steering

.subckt gm_int vdd vss inp inn gate dump az intp intn hp hn dp dn corrp corrn vcmfb vcm ib

* control buffers
XIG1N gateb gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives XIG2 and 8 fF of wire at fan-out near 3
XIG1P gateb gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility
XIG2N gt gateb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gt carries 26 fF of wire and 22 um of decode gates
XIG2P gt gateb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for mobility
XIA1N azb az vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives XIA2 and 8 fF of wire at fan-out near 3
XIA1P azb az vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility
XIA2N azt azb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ azt carries 32 fF of wire and 22 um of decode gates
XIA2P azt azb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for mobility
XID1N dumpb dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dumpb carries 41 fF of wire to the reset switches
XID1P dumpb dump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility
XID2N dumpt dumpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dumpt carries 30 fF of wire to the reset switches
XID2P dumpt dumpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility

* overlap delays
* Each steering path turns on with the undelayed control and off with the
* delayed one, so X always has a conducting path (make before break).
XDG1N gd1 gt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 80 ps a stage into the next stage and 4 to 8 fF of wire
XDG1P gd1 gt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XDG2N gd2 gd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 80 ps a stage into the next stage and 4 to 8 fF of wire
XDG2P gd2 gd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XDG3N gd3 gd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 80 ps a stage into the next stage and 4 to 8 fF of wire
XDG3P gd3 gd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XDG4N gtd gd3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 80 ps into gtd, 20 fF of wire and 22 um of decode gates
XDG4P gtd gd3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility
XDA1N ad1 azt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 80 ps a stage into the next stage and 4 to 8 fF of wire
XDA1P ad1 azt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XDA2N ad2 ad1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 80 ps a stage into the next stage and 4 to 8 fF of wire
XDA2P ad2 ad1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XDA3N ad3 ad2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 80 ps a stage into the next stage and 4 to 8 fF of wire
XDA3P ad3 ad2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XDA4N azd ad3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 80 ps into azd, 29 fF of wire and 22 um of decode gates
XDA4P azd ad3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility

* steering decode
XNI1N inton_b gt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR pull-down
XNI2N inton_b gtd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR pull-down
XNI1P ni gt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-up, sized for the driver load
XNI2P inton_b gtd ni vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-up, sized for the driver load
XII1N inton inton_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the steering drivers
XII1P inton inton_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility
XNH1N holdon_b azt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR pull-down
XNH2N holdon_b azd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR pull-down
XNH1P nh azt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-up, sized for the driver load
XNH2P holdon_b azd nh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-up, sized for the driver load
XIH1N holdon holdon_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the steering drivers
XIH1P holdon holdon_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility
* dumpon = not (gt gtd + azt azd)
XAD1N dumpon gt ng1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-down, sized for the driver load
XAD2N ng1 gtd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-down, sized for the driver load
XAD3N dumpon azt na1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-down, sized for the driver load
XAD4N na1 azd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-down, sized for the driver load
XAD1P np1 gt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-up, sized for the driver load
XAD2P np1 gtd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-up, sized for the driver load
XAD3P dumpon azt np1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-up, sized for the driver load
XAD4P dumpon azd np1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-up, sized for the driver load
XIX1N dumpon_b dumpon vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the steering drivers
XIX1P dumpon_b dumpon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for mobility

* steering gate drivers
* The NMOS steering gates swing between vss and vcn, the PMOS ones between vcp
* and vdd, so the on level of every steering device is a bias voltage.
XRNIN ngi inton_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak turn-off, so the next path is on first
XRNIP ngi inton_b vcn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong turn-on, lvt because vcn gives little overdrive at ss_cold
XRNHN ngh holdon_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak turn-off, so the next path is on first
XRNHP ngh holdon_b vcn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong turn-on, lvt because vcn gives little overdrive at ss_cold
XRNDN ngd dumpon_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak turn-off, so the next path is on first
XRNDP ngd dumpon_b vcn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong turn-on, lvt because vcn gives little overdrive at ss_cold
XRPIN pgi inton vcp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong turn-on, lvt because vdd - vcp gives little overdrive at ss_cold
XRPIP pgi inton vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak turn-off, so the next path is on first
XRPHN pgh holdon vcp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong turn-on, lvt because vdd - vcp gives little overdrive at ss_cold
XRPHP pgh holdon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak turn-off, so the next path is on first
XRPDN pgd dumpon vcp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong turn-on, lvt because vdd - vcp gives little overdrive at ss_cold
XRPDP pgd dumpon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak turn-off, so the next path is on first

* bias
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA input diode, 2.5 uA/um
XMBP vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the PMOS diode
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 10 uA diode, unit of the top sources
* The steering on-levels come from replicas whose sources sit on a triode
* device with its gate on the replica's own gate. The drop then follows the
* device corner and temperature like the Vdsat of the top sources and sinks,
* where a poly resistor left the top sources in triode at slow devices with
* low resistors.
XMBC vcp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA through the vcp replica
XMCP vcp vcp fref vdd sky130_fd_pr__pfet_01v8_lvt w=5.33 l=1 ad=1.546 as=1.546 pd=11.24 ps=11.24 $ replica of a PMOS steering device at its current density, a third of 16 um for 10 of 30 uA
XMRP fref vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.07 l=1 ad=0.31 as=0.31 pd=2.72 ps=2.72 $ triode, width sets X near 100 mV over the top sources' Vdsat in a window at ss_cold and keeps the loss under 0.25% at ss_hot, lvt so that the drop shrinks with fast PMOS at 1.62 V
XMPN vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 10 uA into the vcn replica
XMCN vcn vcn xref vss sky130_fd_pr__nfet_01v8 w=2.67 l=1 ad=0.774 as=0.774 pd=5.92 ps=5.92 $ replica of an NMOS steering device at its current density, a third of 8 um
XMRN xref vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, length sets xnp 120 to 180 mV over the sinks' Vdsat
XCVCN vcn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, supplies the steering gate charge
XCVCP vcp vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 pF, supplies the steering gate charge, so a gate edge lifts X by under 20 mV and the top sources keep their margin

* input pair, cross-coupled to the folding nodes so that intp follows inp
XMTP sp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA tail, 4 units
XMTN sn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA tail, 4 units
XMIP corrn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm near 0.6 mS at 40 uA, four times 1/Rs, so the pair still sets a fifth of Gm
XMIN corrp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm near 0.6 mS at 40 uA, four times 1/Rs, so the pair still sets a fifth of Gm
XRDEG sp sn vss sky130_fd_pr__res_high_po w=0.35 l=14.2 $ 2 Rs, sets Gm near 100 uS with the pair and the tt output after 32 windows near 330 mV

* top sources
XMFP corrp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.5 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ fixed part, 8 units, about 63 uA at the low Vds of X, so the CMFB part sits mid-range at every corner
XMFN corrn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.5 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ fixed part, 8 units, about 63 uA at the low Vds of X, so the CMFB part sits mid-range at every corner
XMQP corrp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ about 32 uA set by the CMFB, 4 units, range 0 to 65 uA covers corners and mismatch
XMQN corrn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ about 32 uA set by the CMFB, 4 units, range 0 to 65 uA covers corners and mismatch

* bottom sinks
XMKP xnp ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 uA, 3 units
XMKN xnn ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 uA, 3 units

* steering, PMOS common-gate devices from corrp and corrn
* Both the source and the sink current of each side are steered by saturated
* common-gate devices with X as their common source, so X keeps its potential
* whichever destination is selected and a destination gets only the signal.
XPIP intp pgi corrp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 30 uA, wide for a Vdsat near 0.25 V at ss_hot, long for output resistance, lvt for headroom
XPHP hp pgh corrp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the integration path so X stays put
XPDP dp pgd corrp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the integration path so X stays put
XPIN intn pgi corrn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 30 uA, wide for a Vdsat near 0.25 V at ss_hot, long for output resistance, lvt for headroom
XPHN hn pgh corrn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the integration path so X stays put
XPDN dn pgd corrn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the integration path so X stays put

* steering, NMOS common-gate devices from xnp and xnn
XNIP intp ngi xnp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 30 uA, Vdsat near 0.19 V at ss_hot, long for output resistance
XNHP hp ngh xnp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the integration path so X stays put
XNDP dp ngd xnp vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the integration path so X stays put
XNIN intn ngi xnn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 30 uA, Vdsat near 0.19 V at ss_hot, long for output resistance
XNHN hn ngh xnn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the integration path so X stays put
XNDN dn ngd xnn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the integration path so X stays put

* integration caps and reset
XCIP intp icm sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF integration cap
XCIN intn icm sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF integration cap
XSPN intp dumpt vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset, lvt so that it still conducts near vcm at ss_cold
XSPP intp dumpb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset, lvt, carries the upper half of the swing
XSNN intn dumpt vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset, lvt so that it still conducts near vcm at ss_cold
XSNP intn dumpb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset, lvt, carries the upper half of the swing

* integration common-mode loop
* The integration caps return to icm, which a small loop drives to hold the
* common mode of intp and intn at vcm. The steering gate edges kick vcp and
* vcn, so X sits off its dump level during the gate, and the CMFB, which nulls
* the dump current, cannot hold the integration nodes. Moving icm shifts both
* plates alike and leaves the differential charge alone. The sense caps are
* reset to vcm with the integration caps, so the loop has no DC path to intp
* or intn.
XCCM icm vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, takes the common-mode charge of a gate, which would swing icm alone by tens of mV
XRCM icm vcm vss sky130_fd_pr__res_high_po w=0.35 l=430 $ 400 kohm, DC gain near 25, and holds icm near vcm at the operating point and in dump, where the loop is open
XCSP intp csn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF common-mode sense, small beside 2 pF
XCSN intn csn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF common-mode sense, matched to XCSP
XSCR csn dumpt vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sense reset, minimum for low injection, lvt to conduct near vcm at ss_cold
XMCT ct ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail, settles a gate's common-mode step well before the next gate
XCA icm csn ct vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense input, small gate beside the 32 fF sense caps
XCB cd vcm ct vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference input, matched to XCA
XCD cd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode, lvt for headroom at ss_cold
XCM icm cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output, matched to XCD

.ends gm_int
