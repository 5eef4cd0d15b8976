* strongarm: dual-pair StrongARM comparator with SR output latch

.subckt strongarm vdd vss inp inn vthp vthn strobe det

* strobe buffers
Xbufn1 clkb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ light load on the strobe wire
Xbufp1 clkb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 2x nmos for balanced edges
Xbufn2 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ four precharge gates in under 100 ps
Xbufp2 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2x nmos for balanced edges

* delayed tail clock
* The tail turns on two gate delays after the precharge devices turn off.
* Without the delay the precharge pmos fought the pairs for a moment set by
* their own threshold mismatch, and the offset grew to 9 mV sigma.
Xbufn3 clkdb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one gate delay, small load on clk
Xbufp3 clkdb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x nmos for balanced edges
Xbufn4 clkd clkdb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the tail gate in under 100 ps
Xbufp4 clkd clkdb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2x nmos for balanced edges

* tail
Xtail tail clkd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ keeps tail near vss so the pairs keep headroom at 1.62 V

* input pairs
* Side x carries inp and refn, side y carries inn and refp, so the decision is
* the sign of (inp - inn) - (refp - refn).  All four devices are equal and
* separate, because each one adds its own threshold mismatch to the offset.
Xinp nx inp tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ Pelgrom: 5.46 mV um / sqrt(64 um2) is 0.68 mV, four of them 1.4 mV; long for less Cgd
Xinn ny inn tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ matched to Xinp
Xrefn nx refn tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ equal to the signal pair so the threshold is weighted 1:1
Xrefp ny refp tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ matched to Xrefn

* threshold hold
* The strobe kicks the pair gates by some 20 mV, and by a different amount on
* the high and the low input.  The integration caps hold inp and inn through
* the strobe, so refp and refn are held alike: caps of the integration cap's
* own size behind 10 kohm, a 20 ns time constant against a decision within
* about 2 ns.  The caps must match in kind as well as value, because the
* difference of the two kicks divided by unequal caps is offset: ideal 2 pF on
* the inputs against these MIMs at their high corner (11% up) moved the trip
* by 4.8 mV at ss_hot.  Strobes 60 ns apart leave 5% of the last kick on the
* caps.
Xrrefp vthp refp vss sky130_fd_pr__res_high_po w=0.35 l=10.77 $ 10 kohm, 20 ns with the cap
Xrrefn vthn refn vss sky130_fd_pr__res_high_po w=0.35 l=10.77 $ 10 kohm, matched to Xrrefp
Xcrefp refp refcm sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF, the integration cap's size so both track the cap corner
Xcrefn refn refcm sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF, the integration cap's size so both track the cap corner

* regenerative latch
Xlnx outx outy nx vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3.6 um2, 1.8 mV of Vt, divided by the pairs' gain before regeneration
Xlny outy outx ny vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matched to Xlnx
Xlpx outx outy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3.6 um2, 3.1 mV of Vt, the largest that precharges in 3 ns
Xlpy outy outx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matched to Xlpx

* precharge while strobe is low
Xpox outx clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ resets outx well inside the 3 ns low time
Xpoy outy clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xpox
Xpnx nx clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clears the drain nodes so no decision is remembered
Xpny ny clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xpnx

* isolation inverters
* Both latch outputs dip to about 0.9 V before they part, so these trip low
* (near 0.55 V) to keep the output latch from seeing set and reset together.
* They also give outx and outy a load that never depends on the last decision;
* the latch hung on them directly gave 24 mV of hysteresis.
Xsxn sx outx vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ strong pull-down sets the low trip point
Xsxp sx outx vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78  $ weak pull-up sets the low trip point, 2x the old pair for a faster set edge
Xsyn sy outy vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xsxn
Xsyp sy outy vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78  $ matched to Xsxp

* output latch
* sx rises when the echo wins and sets q.  Both low is hold.
Xqbn1 qb sx vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ nor pull-down, set input, pulls qb down in one fast edge
Xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ nor pull-down, feedback
Xqbp1 qbm sx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pull-up, 4x the feedback nmos
Xqbp2 qb q qbm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pull-up, 4x the feedback nmos
Xqn1 q sy vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ nor pull-down, reset input, matched to Xqbn1
Xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ nor pull-down, feedback
Xqp1 qm sy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pull-up, 4x the feedback nmos
Xqp2 q qb qm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pull-up, 4x the feedback nmos

* output driver
Xdetn det qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ drives the output wire and 20 fF in under 100 ps
Xdetp det qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2x nmos for balanced edges

* estimated wire loads
Cw_clkb clkb vss 2f  $ estimated wire load
Cw_clk clk vss 5f  $ estimated wire load
Cw_clkdb clkdb vss 1f  $ estimated wire load
Cw_clkd clkd vss 3f  $ estimated wire load
Cw_tail tail vss 3f  $ estimated wire load
Cw_nx nx vss 2f  $ estimated wire load
Cw_ny ny vss 2f  $ estimated wire load
Cw_outx outx vss 2f  $ estimated wire load
Cw_outy outy vss 2f  $ estimated wire load
Cw_sx sx vss 1f  $ estimated wire load
Cw_sy sy vss 1f  $ estimated wire load
Cw_q q vss 1f  $ estimated wire load
Cw_qb qb vss 1f  $ estimated wire load
Cw_qm qm vss 0.5f  $ estimated wire load
Cw_qbm qbm vss 0.5f  $ estimated wire load
Cw_refcm refcm vss 2f  $ estimated wire load

* kickback dummies
* Each input gate also couples to the opposite drain through an eighth-size
* device with source and drain tied, which cancels part of the kick that the
* pair's own Cgd sends back while it is in triode.  Half-size dummies cancelled
* it all but slowed the decision past the strobe at ss_hot.
Xdinp ny inp ny vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eighth of Xinp
Xdinn nx inn nx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eighth of Xinn
Xdrefn ny refn ny vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eighth of Xrefn
Xdrefp nx refp nx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eighth of Xrefp

* threshold common-mode hold
* The integration caps return to a node with 2 pF to vss, so the strobe's
* common-mode kick moves intp and intn about twice as far as caps to vss would.
* The threshold caps return to a copy of that node, so both pairs drop alike.
* With caps to vss the signal pair sat 50 to 75 mV below the threshold pair
* during the decision at ss_hot, lost gm against it, and a sample with 25 mV
* of differential overdrive did not fire.
Xcrefcm refcm vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF, as the integrator's own common-mode cap
Xrrefcm refcm vss vss sky130_fd_pr__res_high_po w=0.35 l=430 $ 400 kohm, a DC path for the node, as on the integrator's side

.ends strongarm
