regal-echo start-up from a supply ramp
.include ../spice/channel.spice

.param vdd=1.8

* 10 us supply ramp, reference current ramps with it
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd ibias pwl(0 0 10u 20u)

* mixer source, quiet
rsp inp 0 100
rsn inn 0 100

* top gain; reset holds az and dump until the ramp ends, then the
* start-up auto-zero runs for four periods
bg0 g0 0 v=v(vdd)
bg1 g1 0 v=v(vdd)
bg2 g2 0 v=v(vdd)
baz az 0 v=v(vdd)*v(azon)
bdump dump 0 v=v(vdd)*v(azon)
vazon azon 0 pwl(0 1 11.08u 1 11.18u 0)
vgate gate 0 0
vstrobe strobe 0 0
bthp vthp 0 v=0.5*v(vdd)+0.1
bthn vthn 0 v=0.5*v(vdd)-0.1

xdut vdd 0 inp inn ibias g0 g1 g2 vthp vthn gate dump az strobe det channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.xbias.pd xdut.vcm xdut.vcmi xdut.v2p xdut.v2n xdut.xcore.vcmfb
+ xdut.xcore.dp xdut.xcore.dn xdut.xcore.hp xdut.xcore.hn
tran 10n 18u 0 10n uic
let bias_loop = v(xdut.xbias.pd)
let vcm = v(xdut.vcm)
let vcmi = v(xdut.vcmi)
let vga_cm = (v(xdut.v2p) + v(xdut.v2n))/2
let cmfb_out = v(xdut.xcore.vcmfb)
let dump_cm = (v(xdut.xcore.dp) + v(xdut.xcore.dn))/2
let hold_cm = (v(xdut.xcore.hp) + v(xdut.xcore.hn))/2
let hold_diff = v(xdut.xcore.hp) - v(xdut.xcore.hn)
wrdata startup.txt bias_loop vcm vcmi vga_cm cmfb_out dump_cm hold_cm hold_diff
.endc
.end
