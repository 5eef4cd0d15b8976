powerup: channel and sequencer from a supply ramp through reset, a quiet cycle, then a hit cycle

* rst_n rises 0.5 us after the end of the ramp
.param t_release=10501n
.include detect_harness.inc

* sequencer image with a long reset and the echoes in the second cycle
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/powerup_top.vvp"] delay=10p

* supply and bias ramp together from 0 in 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Ibias vdd ibias pwl(0 0 10u 20u)

.include detect_channel.inc

.control
set num_threads=1
set xtrtol=7
save v(det) v(strobe) v(az) v(vdd) v(vthp) v(vthn) v(xchan.intp) v(xchan.intn)
+ v(xchan.vcm) v(xchan.xcore.hp) v(xchan.xcore.hn)
tran 10n 29.8u

meas tran vdd_level find v(vdd) at=11u
let half = vdd_level/2
let vth_diff = v(vthp) - v(vthn)
let out_diff = v(xchan.intp) - v(xchan.intn)
meas tran vth_level find vth_diff at=11u

* hold common mode as the start-up auto-zero ends
let hold_error = (v(xchan.xcore.hp) + v(xchan.xcore.hn))/2 - v(xchan.vcm)
meas tran az_end when v(az)=half fall=1
meas tran hold_error_end find hold_error when v(az)=half fall=1

* quiet first cycle, hit second
meas tran out_quiet find out_diff when v(strobe)=half rise=1
meas tran out_hit find out_diff when v(strobe)=half rise=2
meas tran det_quiet find v(det) when v(strobe)=half fall=1
meas tran det_before find v(det) when v(strobe)=half rise=2
meas tran det_hit find v(det) when v(strobe)=half fall=2

let hit = (det_hit gt half) * (det_before lt half)
let false_alarm = det_quiet gt half
let out32_mv = 1000*out_hit
let hit_margin_mv = 1000*(out_hit - vth_level)
let quiet_margin_mv = 1000*(vth_level - out_quiet)
let hold_cm_error_mv = 1000*abs(hold_error_end)
let az_end_us = 1e6*az_end

print hit false_alarm out32_mv hit_margin_mv quiet_margin_mv hold_cm_error_mv az_end_us
.endc

.end
