* cmfb: dump-node common-mode sense and PMOS load control

.subckt cmfb vdd vss dp dn vcm vcmfb ib

* dump load and common-mode sense
XRDP dp dcm vss sky130_fd_pr__res_high_po w=0.35 l=18.4 $ 20 kohm, keeps the dump swing near 0.2 V for 10 uA
XRDN dn dcm vss sky130_fd_pr__res_high_po w=0.35 l=18.4 $ 20 kohm, keeps the dump swing near 0.2 V for 10 uA
XCDP dp vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, dominant pole of the loop
XCDN dn vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, dominant pole of the loop

* error amplifier
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA input diode, wide for tail headroom at ss_cold
XMT1 cs1 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA tail, twice the input for range
XMT2 cs2 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA tail, twice the input for range
XRS cs1 cs2 vss sky130_fd_pr__res_high_po w=0.35 l=3.3 $ 5 kohm, light degeneration keeps the loop gain up
XM1 vdd dcm cs1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sense side, lvt for headroom near vcm, wide to keep Vgs at 20 uA
XM2 vcmfb vcm cs2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference side, matched to XM1
XMD vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 20 uA diode, two units of the CMFB top sources

.ends cmfb
