regal-echo start-up from a supply ramp
.include ../spice/channel.spice

.param vdd=1.8
.param vth=0.143
.param tedge=100p

* release of rst_n after the ramp and two clocks of synchroniser, then four
* periods of dump alone and four of start-up auto-zero, the first three on the
* full hold-loop tail
.param trelease={10u + 6n}
.param taz={trelease + 4*270n}
.param tfull={taz + 3*270n}
.param taz_end={taz + 4*270n}

* 10 us supply ramp, reference current ramps with it. The DC values serve the
* operating points that give each node its window.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdd ibias dc 20u pwl(0 0 10u 20u)

* mixer source, quiet
rsp inp 0 100
rsn inn 0 100

* top gain
bg0 g0 0 v=v(vdd)
bg1 g1 0 v=v(vdd)
bg2 g2 0 v=v(vdd)

* controls as the sequencer drives them from reset, scaled with the supply
vdumpon dumpon 0 dc 1 pwl(0 1 {taz_end} 1 {taz_end+tedge} 0)
vazon azon 0 dc 0 pwl(0 0 {taz} 0 {taz+tedge} 1 {taz_end} 1 {taz_end+tedge} 0)
vfullon fullon 0 dc 0 pwl(0 0 {taz} 0 {taz+tedge} 1 {tfull} 1 {tfull+tedge} 0)
bdump dump 0 v=v(vdd)*v(dumpon)
baz az 0 v=v(vdd)*v(azon)
bfull full_tail 0 v=v(vdd)*v(fullon)
vgate gate 0 0
vstrobe strobe 0 0

* Blank is held low. Its edges kick the VGA common mode by up to 80 mV for
* about 2 ns every period, which the settling check would read as a node that
* never settles.
vblank blank 0 0

* threshold about 0.485 vdd through the source resistance of the reference
bthp vthp_s 0 v=0.485*v(vdd) + {vth/2}*v(vdd)/{vdd}
bthn vthn_s 0 v=0.485*v(vdd) - {vth/2}*v(vdd)/{vdd}
rthp vthp_s vthp 100
rthn vthn_s vthn 100

xdut vdd 0 inp inn ibias g0 g1 g2 vthp vthn gate dump az full_tail blank strobe det channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at full supply in dump alone, which differs from the state
* between gates only in the hold nodes and the caps that dump resets
op
let op_bias_loop = v(xdut.xbias.pd)
let op_vcm = v(xdut.vcm)
let op_vcmi = v(xdut.vcmi)
let op_vga_cm = (v(xdut.v2p) + v(xdut.v2n))/2
let op_cmfb_out = v(xdut.xcore.vcmfb)
let op_dump_cm = (v(xdut.xcore.dp) + v(xdut.xcore.dn))/2
print op_bias_loop op_vcm op_vcmi op_vga_cm op_cmfb_out op_dump_cm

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
