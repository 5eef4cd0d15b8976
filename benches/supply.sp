regal-echo supply current while integrating
.include ../spice/channel.spice

.param vdd=1.8
.param tedge=100p
.param vth=0.143

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 20u

* mixer source, no echo
vsrc src 0 {vdd/2}
rsp src inp 100
rsn src inn 100

* code 7, threshold
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vthp vthp_s 0 {0.485*vdd + vth/2}
vthn vthn_s 0 {0.485*vdd - vth/2}
rthp vthp_s vthp 100
rthn vthn_s vthn 100

* controls: auto-zero, then two periods with a gate each
vaz az 0 pwl(0 {vdd} 300n {vdd} {300n+tedge} 0)
vdump dump 0 pwl(0 {vdd} 300n {vdd} {300n+tedge} 0)
vgate gate 0 pwl(0 0 400n 0 {400n+tedge} {vdd} 403n {vdd} {403n+tedge} 0
+ 670n 0 {670n+tedge} {vdd} 673n {vdd} {673n+tedge} 0)
vstrobe strobe 0 0

xdut vdd 0 inp inn ibias g0 g1 g2 vthp vthn gate dump az 0 0 strobe det channel

.control
set num_threads=1
save i(vdd)
tran 1n 700n 0 2n
meas tran iavg avg i(vdd) from=380n to=650n
let idd_ma = -iavg*1e3
print idd_ma
.endc
.end
