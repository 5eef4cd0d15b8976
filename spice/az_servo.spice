* az_servo: hold caps, correction transconductor and hold common-mode loop

.subckt az_servo vdd vss hp hn corrp corrn az dump full_tail vcm ib

* control buffers
XIA1N azb az vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIA1P azb az vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XIA2N azt azb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIA2P azt azb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XID1N dumpb dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XID1P dumpb dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XIF1N fullb full_tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIF1P fullb full_tail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XIF2N fullt fullb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIF2P fullt fullb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* dump-alone decode
* dump and az rise and fall together in normal cycles, but their edges can
* arrive some 100 ps apart. The hold switches close only once dump high and az
* low has lasted through two slow stages (2.7 ns at ff_hot), so a skewed edge never
* reaches them. They open with the first stage, as az rises.
XNA1N alone dumpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
XNA2N alone azt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
XNA1P na dumpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XNA2P alone azt na vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XDH1N aloneb alone vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XDH1P aloneb alone vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XDH2N ad1 aloneb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow stage, long channel
XDH2P ad1 aloneb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow stage, long channel
XDH3N ad2 ad1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow stage, long channel
XDH3P ad2 ad1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow stage, long channel
XNH1N holdon aloneb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
XNH2N holdon ad2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
XNH1P nh aloneb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XNH2P holdon ad2 nh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up

* hold switches, closed only in reset and dump alone
XSHP hp holdon vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 kohm at tt, 17 kohm at ss_cold, still settles 2 pF well inside one period
XSHN hn holdon vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 kohm at tt, 17 kohm at ss_cold, still settles 2 pF well inside one period

* hold caps
XCHP hp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, differential tau C/(2 gc) near 25 ns, 28 ns from the loop's crossing at tt
XCHN hn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, differential tau C/(2 gc) near 25 ns, 28 ns from the loop's crossing at tt

* correction transconductor gc
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA input diode, wide for tail headroom at ss_cold
XMTP gsp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA tail, covers a 3-sigma untrimmed offset current
XMTN gsn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA tail, covers a 3-sigma untrimmed offset current
XMGP corrp hp gsp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm near 260 uS at 20 uA, about twice 1/Rs, so Rs sets most of gc
XMGN corrn hn gsn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm near 260 uS at 20 uA, about twice 1/Rs, so Rs sets most of gc
XRG gsp gsn vss sky130_fd_pr__res_high_po w=0.35 l=14.3 $ 2 Rs, gc near 40 uS of corrp current per volt of hp - hn, twice the first cut's so that g_o/gc halves

* hold common-mode loop, on only during az
* The sense devices split each hold node equally between corrp and corrn, so
* only the common mode is fed back. It is switched off outside az, so the CMFB
* nulls the dump current without it and the hold common mode always returns
* to vcm at the next az.
* The loop's own mismatch current is stored with the correction and left
* behind when its tail switches off, so every az ends on a small tail. The
* full tail, which can supply a whole gc tail a side, is added only while
* full_tail is high in the first periods of the start-up auto-zero.
XMSS pt ib vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=7.18 ps=7.18 $ 4 uA small tail, ends every az
XMST pf ib vss vss sky130_fd_pr__nfet_01v8 w=35.2 l=1 ad=10.208 as=10.208 pd=71.78 ps=71.78 $ 44 uA, 48 uA in all with XMSS, a whole gc tail a side in one az
XMSF pt fullt pf vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ full-tail switch, wide for a small drop at 44 uA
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
