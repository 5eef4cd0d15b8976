gain_change: gain request from code 6 to 7 after the 16th gate of a quiet cycle, then a hit cycle at code 7

.param t_release=10n
.include detect_harness.inc

* sequencer image with the gain step
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/gain_change_top.vvp"] delay=10p

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

.include detect_channel.inc

* breakpoints at the code change
* The new code reaches g one clock after az rises, an edge that detect does
* not have, so we add a timepoint there and hold steps to 100 ps around it.
Vedge_gain edge_gain 0 pwl(0p 0 100p 1 200p 0 300p 1 400p 0 500p 1 600p 0
+ 700p 1 800p 0 900p 1 1n 0 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0) td={t_release+10644n}
Redge_gain edge_gain 0 1k

.control
set num_threads=1
set xtrtol=7
save v(det) v(strobe) v(gate) v(g0) v(g1) v(g2) v(vdd) v(vthp) v(vthn) v(xchan.intp) v(xchan.intn)
tran 10n 19.6u

meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2
let vth_diff = v(vthp) - v(vthn)
let out_diff = v(xchan.intp) - v(xchan.intn)
meas tran vth_level find vth_diff at=10n

* verdicts and margins, quiet cycle first
meas tran out_quiet find out_diff when v(strobe)=half rise=1
meas tran out_hit find out_diff when v(strobe)=half rise=2
meas tran det_quiet find v(det) when v(strobe)=half fall=1
meas tran det_hit find v(det) when v(strobe)=half fall=2
meas tran det_before find v(det) when v(strobe)=half rise=2
let hit = (det_hit gt half) * (det_before lt half)
let false_alarm = det_quiet gt half
let out32_mv = 1000*out_hit
let hit_margin_mv = 1000*(out_hit - vth_level)
let quiet_margin_mv = 1000*(vth_level - out_quiet)

* code seen by the channel
let code = 4*(v(g2) gt half) + 2*(v(g1) gt half) + (v(g0) gt half)
meas tran first_gate when v(gate)=half rise=1
meas tran first_strobe when v(strobe)=half rise=1
meas tran code_high max code from=$&first_gate to=$&first_strobe
meas tran code_low min code from=$&first_gate to=$&first_strobe
meas tran code_quiet find code when v(strobe)=half rise=1
meas tran code_hit find code when v(strobe)=half rise=2
let g_moved_mid_cycle = code_high ne code_low

print hit false_alarm out32_mv hit_margin_mv quiet_margin_mv g_moved_mid_cycle code_hit code_quiet
.endc

.end
