* az_servo: hold caps, correction transconductor and hold common-mode loop

.subckt az_servo vdd vss hp hn corrp corrn az vcm ib

* control buffers
XIA1N azb az vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIA1P azb az vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XIA2N azt azb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIA2P azt azb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* hold caps
XCHP hp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, tau = C/gc near 25 ns
XCHN hn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, tau = C/gc near 25 ns

* correction transconductor gc
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA input diode, wide for tail headroom at ss_cold
XMTP gsp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA tail, covers a 3-sigma untrimmed offset current
XMTN gsn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA tail, covers a 3-sigma untrimmed offset current
XMGP corrp hp gsp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm near 250 uS at 20 uA
XMGN corrn hn gsn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm near 250 uS at 20 uA
XRG gsp gsn vss sky130_fd_pr__res_high_po w=0.35 l=14.3 $ 2 Rs, sets gc = 80 uS with the pair, twice the plan so that g_o/gc halves

* hold common-mode loop, on only during az
* The sense devices split each hold node equally between corrp and corrn, so
* only the common mode is fed back. It is switched off outside az, so the CMFB
* nulls the dump current without it and the hold common mode always returns
* to vcm at the next az.
* The loop can supply a whole gc tail a side. After power-up the hold nodes
* can start low with the gc tails starved, and the CMFB, frozen during az, has
* nulled the dump current for that state, so one az must make up the difference.
XMST pt ib vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=1 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ 48 uA tail, a whole gc tail a side in one az
XMSW pcs azt pt vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail switch, wide for a small drop at 48 uA
XMS1 corrp hp pcs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the sense, hp into corrp
XMS2 corrn hp pcs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the sense, hp into corrn
XMS3 corrp hn pcs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the sense, hn into corrp
XMS4 corrn hn pcs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the sense, hn into corrn
XMR prd vcm pcs vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reference, as wide as the four sense devices
XMRD prd prd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ diode for the reference current
XMRP corrp prd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the reference into corrp, cancels the sense at balance
XMRN corrn prd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the reference into corrn, cancels the sense at balance

.ends az_servo
