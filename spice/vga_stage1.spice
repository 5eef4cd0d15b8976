* vga_stage1: AC-coupled cascoded pair, g2 switches degeneration, g0 switches a load shunt

.subckt vga_stage1 vdd vss inp inn tie dump blank g2 g0 outp outn vcmi ib

* control buffers
XI1N tieb tie vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XI1P tieb tie vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XI2N tiet tieb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XI2P tiet tieb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XI3N g2b g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XI3P g2b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XI4N g2t g2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the wide degeneration switch
XI4P g2t g2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the wide degeneration switch
XI5N g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XI5P g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XI6N g0t g0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XI6P g0t g0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* input coupling
XCCP inp cp sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 $ 4 pF, over ten times the input capacitance
XCCN inn cn sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 $ 4 pF, over ten times the input capacitance
XRCP cp vcmi vss sky130_fd_pr__res_high_po w=0.35 l=214.4 $ 200 kohm, high-pass near 0.2 MHz
XRCN cn vcmi vss sky130_fd_pr__res_high_po w=0.35 l=214.4 $ 200 kohm, high-pass near 0.2 MHz

* series switches and tie
* During tie the gates leave the coupling caps and go to vcmi, so an echo that
* arrives just before tie falls is not stored on the caps' inner plates.  At
* 1.62 V the NMOS halves see only about 0.67 V of gate drive above vcmi and are
* off at ss_hot, so the PMOS halves are sized to carry the signal alone.
XSPN cp tieb gp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ series switch, small to keep the input capacitance down
XSPP cp tiet gp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ series switch, 180 ohm alone at ss_hot where the NMOS half is off
XSNN cn tieb gn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ series switch, small to keep the input capacitance down
XSNP cn tiet gn vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ series switch, 180 ohm alone at ss_hot where the NMOS half is off
XTPN gp tiet vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie, settles the gates in a few ns
XTPP gp tieb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie, settles the gates in a few ns
XTNN gn tiet vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie, settles the gates in a few ns
XTNP gn tieb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie, settles the gates in a few ns

* input pair and cascodes
XM1P xn gp sp vss sky130_fd_pr__nfet_01v8_lvt w=132 l=0.25 ad=38.3 as=38.3 pd=264.6 ps=264.6 $ 55 bias replica units, 0.71 mA at tt
XM1N xp gn sn vss sky130_fd_pr__nfet_01v8_lvt w=132 l=0.25 ad=38.3 as=38.3 pd=264.6 ps=264.6 $ 55 bias replica units, 0.71 mA at tt
XM2P outn vcas xn vss sky130_fd_pr__nfet_01v8_lvt w=132 l=0.15 ad=38.3 as=38.3 pd=264.6 ps=264.6 $ cascode, removes the Miller part of the input capacitance
XM2N outp vcas xp vss sky130_fd_pr__nfet_01v8_lvt w=132 l=0.15 ad=38.3 as=38.3 pd=264.6 ps=264.6 $ cascode, removes the Miller part of the input capacitance

* degeneration
XRS sp sn vss sky130_fd_pr__res_high_po w=2.85 l=6.93 $ 920 ohm between the split tails, carries no DC, sets the g2 step against the long tails
XRPA1 sp dp vss sky130_fd_pr__res_high_po w=5.73 l=0.547 $ four in parallel, 26 ohm half of the g2 branch
XRPA2 sp dp vss sky130_fd_pr__res_high_po w=5.73 l=0.547 $ four in parallel, 26 ohm half of the g2 branch
XRPA3 sp dp vss sky130_fd_pr__res_high_po w=5.73 l=0.547 $ four in parallel, 26 ohm half of the g2 branch
XRPA4 sp dp vss sky130_fd_pr__res_high_po w=5.73 l=0.547 $ four in parallel, 26 ohm half of the g2 branch
XSD dp g2t dn vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 ad=87 as=87 pd=600.6 ps=600.6 $ twice the width of the first cut, which halves its share of the g2 branch and its spread over the crossings
XRPB1 dn sn vss sky130_fd_pr__res_high_po w=5.73 l=0.547 $ four in parallel, 26 ohm half of the g2 branch
XRPB2 dn sn vss sky130_fd_pr__res_high_po w=5.73 l=0.547 $ four in parallel, 26 ohm half of the g2 branch
XRPB3 dn sn vss sky130_fd_pr__res_high_po w=5.73 l=0.547 $ four in parallel, 26 ohm half of the g2 branch
XRPB4 dn sn vss sky130_fd_pr__res_high_po w=5.73 l=0.547 $ four in parallel, 26 ohm half of the g2 branch

* tails
* The diode sets both tails, so its Vt error is a gain error of the stage.  It
* is 18/1.5 rather than 6/0.5 at the same density: by Pelgrom 3.36 mV um over
* sqrt(27 um2) is 0.65 mV, about 0.9% of the tail current, with no more
* current.  The long tails also hold sp and sn with a higher output
* resistance, which XRS is sized for.
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=18 l=1.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ ib_vga1 diode, 25 uA at tt
XMTP sp ib vss vss sky130_fd_pr__nfet_01v8 w=540 l=1.5 ad=156.6 as=156.6 pd=1081 ps=1081 $ 30 times the diode
XMTN sn ib vss vss sky130_fd_pr__nfet_01v8 w=540 l=1.5 ad=156.6 as=156.6 pd=1081 ps=1081 $ 30 times the diode

* cascode bias
XMCM pcb ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a third of the diode
XMCD pcb pcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance
XMCO vcas pcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMCD
XMCR vcas vcas ncr vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ bias replica unit, pair current density
XRCR ncr vss vss sky130_fd_pr__res_high_po w=0.69 l=136.88 $ 65 kohm, puts vcas about 0.22 V above vcmi

* loads
XRLP vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=5.496 $ 770 ohm, 0.55 V drop at tt
XRLN vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=5.496 $ 770 ohm, 0.55 V drop at tt

* g0 shunt, on when g0 is low
XRHP outp hp vss sky130_fd_pr__res_high_po w=2.85 l=12.372 $ 1554 ohm, half of the g0 shunt
XSHN hp g0b hn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ transmission gate, under 120 ohm at every corner
XSHP hp g0t hn vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.6 ps=200.6 $ transmission gate, under 120 ohm at every corner
XRHN hn outn vss sky130_fd_pr__res_high_po w=2.85 l=12.372 $ 1554 ohm, half of the g0 shunt

* blanking, clamps and their controls
* These come after the signal path, so each device of the signal path keeps
* the mismatch draw it had before they were added.
XIB1N blankb blank vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIB1P blankb blank vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XIB2N blankt blankb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the blanking NMOS gate
XIB2P blankt blankb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for mobility
XIB3N blankp blankt vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the blanking PMOS gate
XIB3P blankp blankt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS for mobility
XID1N dumpb dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XID1P dumpb dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* dump-alone decode
* dump and tie rise and fall together in normal cycles, but their edges can
* arrive some 100 ps apart. The plate clamps close only once dump high and tie
* low has lasted through two slow stages (2.7 ns at ff_hot), so a skewed edge never
* reaches them. They open with the first stage, as tie rises.
XNA1N alone dumpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
XNA2N alone tiet vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
XNA1P na dumpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XNA2P alone tiet na vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XDH1N aloneb alone vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XDH1P aloneb alone vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XDH2N ad1 aloneb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow stage, long channel
XDH2P ad1 aloneb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow stage, long channel
XDH3N ad2 ad1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow stage, long channel
XDH3P ad2 ad1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow stage, long channel
XNC1N clampon aloneb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
XNC2N clampon ad2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
XNC1P nc aloneb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XNC2P clampon ad2 nc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XIC1N clampb clampon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIC1P clampb clampon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* plate clamps, closed only in reset and dump alone
XKPN cp clampon vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, 3 to 9 kohm with XKPP over the corners, settles 4 pF inside one period
XKPP cp clampb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp half that conducts where the NMOS has little overdrive
XKNN cn clampon vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, 3 to 9 kohm with XKNP over the corners, settles 4 pF inside one period
XKNP cn clampb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp half that conducts where the NMOS has little overdrive

* blanking switch
* One switch between the plates carries the transmit leakage and puts its own
* channel charge into the common mode, where two clamps to vcmi would leave
* their mismatch as an offset.
XBLN cp blankt cn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ NMOS half, lowers the switch to about 50 ohm at tt
XBLP cp blankp cn vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ PMOS half, 110 ohm alone at ss_cold where the NMOS half is off

* estimated wire loads
Ccp cp vss 5f $ estimated wire load
Ccn cn vss 5f $ estimated wire load
Cgp gp vss 5f $ estimated wire load
Cgn gn vss 5f $ estimated wire load
Csp sp vss 5f $ estimated wire load
Csn sn vss 5f $ estimated wire load
Cxp xp vss 5f $ estimated wire load
Cxn xn vss 5f $ estimated wire load
Cdp dp vss 5f $ estimated wire load
Cdn dn vss 5f $ estimated wire load
Chp hp vss 5f $ estimated wire load
Chn hn vss 5f $ estimated wire load
Cib ib vss 5f $ estimated wire load
Cvcas vcas vss 10f $ estimated wire load
Cpcb pcb vss 5f $ estimated wire load
.ends vga_stage1
