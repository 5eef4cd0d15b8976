blanking: transmit leakage of 100 mV x 1 ns at the end of every tx clock, hit and quiet cycles against the same cycles without leakage

.include ../spice/channel.spice
* blank_on=0 holds the blanking switch open, for the record without blanking
.param leak=0 blank_on=1

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

Xchan vdd 0 inp inn ibias g0 g1 g2 vthp vthn gate dump az full_tail blank strobe det channel
Cdet det 0 20f

* threshold, the comparator idle
Vthp vthp 0 {0.485*vdd+0.0715}
Vthn vthn 0 {0.485*vdd-0.0715}
Vstrobe strobe 0 0
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}

* controls on the sequencer's schedule, tx at every multiple of 270 ns
* Dump alone for a period, the start-up auto-zero for four (full tail for
* three), then gates at count 30 of periods 5 to 68.  The 32nd gate (period
* 36) is followed by 64 clocks of dump and az from 4 clocks later, and period
* 37's gate comes exactly 22 clocks after az ends.
Vdump dump 0 pwl(0 {vdd} 1350n {vdd} 1350.1n 0 9822n 0 9822.1n {vdd} 10014n {vdd} 10014.1n 0)
Vaz az 0 pwl(0 0 270n 0 270.1n {vdd} 1350n {vdd} 1350.1n 0 9822n 0 9822.1n {vdd} 10014n {vdd} 10014.1n 0)
Vfull full_tail 0 pwl(0 0 270n 0 270.1n {vdd} 1080n {vdd} 1080.1n 0)
Vblank blank 0 pulse(0 {vdd*blank_on} 0 100p 100p 8.9n 270n)
Vgate_pulse gate_pulse 0 pulse(0 1 90n 100p 100p 2.9n 270n)
Vgate_on gate_on 0 pwl(0 0 1400n 0 1400.1n 1)
Bgate gate 0 v=v(vdd)*v(gate_pulse)*v(gate_on)

* mixer output from 100 ohm each side: 8 mV echoes 250 ps into the gates of
* the first cycle, and the leakage in the last ns of every tx clock
Vecho_pulse echo_pulse 0 pulse(0 1 90.25n 100p 100p 0.9n 270n)
Vecho_on echo_on 0 pwl(0 0 1400n 0 1400.1n 1 9900n 1 9900.1n 0)
Vleak_pulse leak_pulse 0 pulse(0 1 2n 100p 100p 0.9n 270n)
Bsp srcp 0 v=4m*v(echo_pulse)*v(echo_on)+leak/2*v(leak_pulse)
Bsn srcn 0 v=-4m*v(echo_pulse)*v(echo_on)-leak/2*v(leak_pulse)
Rsp srcp inp 100
Rsn srcn inn 100

.control
set num_threads=1
save xchan.intp xchan.intn

* the same two cycles without leakage and with either polarity
foreach amplitude 0 0.1 -0.1
  alterparam leak=$amplitude
  reset
  tran 0.1n 18460n 0 20n
  let out = v(xchan.intp) - v(xchan.intn)
  meas tran hit_end find out at=9816n
  meas tran quiet_end find out at=18456n
  let hit_mv = 1000*hit_end
  let quiet_mv = 1000*quiet_end
  echo leak $amplitude: hit $&hit_mv quiet $&quiet_mv
  if $amplitude = 0
    set ref_hit = $&hit_mv
    set ref_quiet = $&quiet_mv
  end
  if $amplitude = 0.1
    set pos_hit = $&hit_mv
    set pos_quiet = $&quiet_mv
  end
  if $amplitude = -0.1
    set neg_hit = $&hit_mv
    set neg_quiet = $&quiet_mv
  end
end

let out32_mv = $ref_hit
let shift_pos_hit_mv = $pos_hit - $ref_hit
let shift_pos_quiet_mv = $pos_quiet - $ref_quiet
let shift_neg_hit_mv = $neg_hit - $ref_hit
let shift_neg_quiet_mv = $neg_quiet - $ref_quiet
let shift_mv = abs(shift_pos_hit_mv)
let next = abs(shift_pos_quiet_mv)
let shift_mv = (next gt shift_mv)*next + (next le shift_mv)*shift_mv
let next = abs(shift_neg_hit_mv)
let shift_mv = (next gt shift_mv)*next + (next le shift_mv)*shift_mv
let next = abs(shift_neg_quiet_mv)
let shift_mv = (next gt shift_mv)*next + (next le shift_mv)*shift_mv

print out32_mv shift_pos_hit_mv shift_pos_quiet_mv shift_neg_hit_mv shift_neg_quiet_mv shift_mv
.endc

.end
