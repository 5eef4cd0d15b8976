* vga_stage2: degenerated pair, g1 switches a load shunt

.subckt vga_stage2 vdd vss inp inn g1 outp outn ib

* control buffers
XI1N g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XI1P g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XI2N g1t g1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XI2P g1t g1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* input pair
XM1P outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.25 ad=20.9 as=20.9 pd=144.6 ps=144.6 $ 30 bias replica units, 0.37 mA at tt
XM1N outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.25 ad=20.9 as=20.9 pd=144.6 ps=144.6 $ 30 bias replica units, 0.37 mA at tt

* degeneration
XRS1 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=0.833 $ two in parallel, 60 ohm between the split tails
XRS2 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=0.833 $ two in parallel, 60 ohm between the split tails

* tails
* Long for matching, as in stage 1: 3.36 mV um over sqrt(32 um2) is 0.6 mV,
* about 0.85% of the tail current at 1 sigma.
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ib_vga2 diode, 17 uA at tt
XMTP sp ib vss vss sky130_fd_pr__nfet_01v8 w=336 l=2 ad=97.4 as=97.4 pd=672.6 ps=672.6 $ 21 times the diode, which makes up for the diode's higher Vds
XMTN sn ib vss vss sky130_fd_pr__nfet_01v8 w=336 l=2 ad=97.4 as=97.4 pd=672.6 ps=672.6 $ 21 times the diode, which makes up for the diode's higher Vds

* loads
XRLP vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=9.530 $ 1230 ohm, 0.45 V drop at tt
XRLN vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=9.530 $ 1230 ohm, 0.45 V drop at tt

* g1 shunt, on when g1 is low
XRHP outp hp vss sky130_fd_pr__res_high_po w=2.85 l=6.470 $ 881 ohm, half of the g1 shunt
XSHN hp g1b hn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ transmission gate, under 100 ohm at every corner
XSHP hp g1t hn vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.6 ps=200.6 $ transmission gate, under 100 ohm at every corner
XRHN hn outn vss sky130_fd_pr__res_high_po w=2.85 l=6.470 $ 881 ohm, half of the g1 shunt

* estimated wire loads
Csp sp vss 5f $ estimated wire load
Csn sn vss 5f $ estimated wire load
Chp hp vss 5f $ estimated wire load
Chn hn vss 5f $ estimated wire load
Cib ib vss 5f $ estimated wire load
.ends vga_stage2
