detect: channel and sequencer at top gain, a hit cycle of 32 echoes then a quiet cycle

.param t_release=10n
.include detect_harness.inc

* sequencer image at top gain
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/detect_top.vvp"] delay=10p

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

.include detect_channel.inc

.control
set num_threads=1
* XSPICE drops trtol to 1 unless told otherwise, which more than doubles the
* run time
set xtrtol=7
save v(det) v(strobe) v(gate) v(vdd) v(vthp) v(vthn) v(xchan.intp) v(xchan.intn)
tran 10n 19.6u

meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2
let vth_diff = v(vthp) - v(vthn)
let out_diff = v(xchan.intp) - v(xchan.intn)
meas tran vth_level find vth_diff at=10n

* read the integrator as the strobe rises, and det as it falls
meas tran out_hit find out_diff when v(strobe)=half rise=1
let out_cm = (v(xchan.intp) + v(xchan.intn))/2
meas tran cm_hit find out_cm when v(strobe)=half rise=1
meas tran out_quiet find out_diff when v(strobe)=half rise=2
meas tran det_hit find v(det) when v(strobe)=half fall=1
meas tran det_quiet find v(det) when v(strobe)=half fall=2

meas tran det_before find v(det) when v(strobe)=half rise=1
let hit = (det_hit gt half) * (det_before lt half)
let false_alarm = det_quiet gt half
let out32_mv = 1000*out_hit
let hit_margin_mv = 1000*(out_hit - vth_level)
let quiet_margin_mv = 1000*(vth_level - out_quiet)
let vth_ratio = vth_level/out_hit
let cm32_mv = 1000*cm_hit

print hit false_alarm out32_mv hit_margin_mv quiet_margin_mv vth_ratio cm32_mv

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata detect_wave.txt out_diff v(det) v(gate)
.endc

.end
