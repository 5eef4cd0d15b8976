* detection harness: threshold, sequencer bridges, mixer levels and breakpoints

* Threshold, half of the 286 mV out32 measured at tt with the drawn core, kept at every corner
.param vth=0.143

.include ../spice/channel.spice

* threshold around vcm, the integrator common mode
* The signal and threshold pairs of the comparator share one tail, so a
* common-mode difference between them scales one pair's gain.  With the
* threshold at half of vdd, 30 mV above the integrator's common mode at
* ss_hot, a sample with 46 mV of margin did not fire.  The sources follow the
* supply, so a ramp takes them along.
Bthp vthp_s 0 v=0.485*v(vdd)+vth/2
Bthn vthn_s 0 v=0.485*v(vdd)-vth/2
Rthp vthp_s vthp 100
Rthn vthn_s vthn 100

* sequencer under Icarus
* The clock, reset, range, gain and echo timing live in the wrapper.
* The constant input only gives the cosimulation an input to hang on.  Each
* deck names its wrapper image in its own model of sequencer.
Vtie tie 0 0
Atie [tie] [tie_d] tie_bridge
.model tie_bridge adc_bridge(in_low=0.3 in_high=0.6 rise_delay=10p fall_delay=10p)
Aseq [tie_d] [echo_d g2_d g1_d g0_d strobe_d full_tail_d blank_d az_d dump_d gate_d] sequencer

* controls to the channel, logic levels driven at the supply of the moment
Actl [gate_d dump_d az_d full_tail_d blank_d strobe_d g0_d g1_d g2_d] [gate_l dump_l az_l full_tail_l
+ blank_l strobe_l g0_l g1_l g2_l] level_bridge
.model level_bridge dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p)
Bgate gate 0 v=v(vdd)*v(gate_l)
Bdump dump 0 v=v(vdd)*v(dump_l)
Baz az 0 v=v(vdd)*v(az_l)
Bfull_tail full_tail 0 v=v(vdd)*v(full_tail_l)
Bblank blank 0 v=v(vdd)*v(blank_l)
Bstrobe strobe 0 v=v(vdd)*v(strobe_l)
Bg0 g0 0 v=v(vdd)*v(g0_l)
Bg1 g1 0 v=v(vdd)*v(g1_l)
Bg2 g2 0 v=v(vdd)*v(g2_l)

* the echo as 0 to 1, scaled by each deck's own sources
Amix [echo_d] [echo_l] level_bridge

* breakpoints at the wrapper's output edges
* Icarus runs ahead to the end of each analog step.  When an output edge falls
* inside a long step, ngspice shortens the step, may then cut it further for
* truncation error, and lands behind Icarus, which stops the run with a time
* reversal.  These unloaded sources put a timepoint on every edge: gate, echo
* and gate end each period, tx and blank each period, strobe and az
* each cycle, and reset, dump alone and the start-up auto-zero.  They count
* from t_release, the wrapper's reset release, which each deck sets.
Vedge_start edge_start 0 pwl(0 0 1n 0 {t_release+0.5n} 1 {t_release+1083.5n} 0
+ {t_release+1086.5n} 1 {t_release+1893.5n} 0 {t_release+2163.5n} 1)
Vedge_tx edge_tx 0 pulse(0 1 {t_release+9.5n} 4.5n 4.5n 4.5n 270n)
Vedge_gate edge_gate 0 pulse(0 1 {t_release+2259.5n} 250p 1.75n 1n 270n)
Vedge_cycle edge_cycle 0 pulse(0 1 {t_release+10635.5n} 3n 192n 3n 8640n)
Redge_start edge_start 0 1k
Redge_tx edge_tx 0 1k
Redge_gate edge_gate 0 1k
Redge_cycle edge_cycle 0 1k

* A step that ends on an edge was still rejected now and then while the VGA
* slews or the comparator kicks back, so we also hold steps to 100 ps from
* 0.5 ns before each gate to 1.6 ns into it, and from the strobe to just past
* the rise of az.  That costs about 15% of the run time.
Vedge_fine edge_fine 0 pwl(0p 0 100p 1 200p 0 300p 1 400p 0 500p 1 600p 0
+ 700p 1 800p 0 900p 1 1n 0 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1
+ 1.8n 0 1.9n 1 2n 0 2.1n 1 270n 0) td={t_release+2259n} r=0
Vedge_settle edge_settle 0 pwl(0p 0 100p 1 200p 0 300p 1 400p 0 500p 1 600p 0
+ 700p 1 800p 0 900p 1 1n 0 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1
+ 1.8n 0 1.9n 1 2n 0 2.1n 1 2.2n 0 2.3n 1 2.4n 0 2.5n 1 2.6n 0 2.7n 1 2.8n 0
+ 2.9n 1 3n 0 3.1n 1 3.2n 0 3.3n 1 3.4n 0 3.5n 1 3.6n 0 3.7n 1 3.8n 0 3.9n 1
+ 4n 0 4.1n 1 4.2n 0 4.3n 1 4.4n 0 4.5n 1 4.6n 0 4.7n 1 4.8n 0 4.9n 1 5n 0
+ 5.1n 1 5.2n 0 5.3n 1 5.4n 0 5.5n 1 5.6n 0 5.7n 1 5.8n 0 5.9n 1 6n 0 6.1n 1
+ 6.2n 0 6.3n 1 6.4n 0 6.5n 1 6.6n 0 6.7n 1 6.8n 0 6.9n 1 7n 0 8640n 0) td={t_release+10635n} r=0
Redge_fine edge_fine 0 1k
Redge_settle edge_settle 0 1k

