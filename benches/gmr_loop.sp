gmr_loop: gm-R bias loop gain by double injection at the gate of MP1

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias

* VGA tails and integrator mirrors as diode loads at their own currents
XL1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL3 ibgm ibgm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ibcmfb ibcmfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibservo ibservo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rvcmi vcmi 0 1g

.end
