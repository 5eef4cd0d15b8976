* detection harness: channel, threshold, sequencer bridges, echo and breakpoints

* Threshold, half of the 286 mV out32 measured at tt with the drawn core, kept at every corner
.param vth=0.143

.include ../spice/channel.spice

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* threshold around vcm, the integrator common mode
* The signal and threshold pairs of the comparator share one tail, so a
* common-mode difference between them scales one pair's gain.  With the
* threshold at half of vdd, 30 mV above the integrator's common mode at
* ss_hot, a sample with 46 mV of margin did not fire.
Vthp vthp_s 0 {0.485*vdd+vth/2}
Vthn vthn_s 0 {0.485*vdd-vth/2}
Rthp vthp_s vthp 100
Rthn vthn_s vthn 100

* sequencer under Icarus
* The clock, reset, range, gain and echo timing live in the wrapper.  The
* constant input only gives the cosimulation an input to hang on.  Each deck
* names its wrapper image in its own model of sequencer.
Vtie tie 0 0
Atie [tie] [tie_d] tie_bridge
.model tie_bridge adc_bridge(in_low=0.3 in_high=0.6 rise_delay=10p fall_delay=10p)
Aseq [tie_d] [echo_d g2_d g1_d g0_d strobe_d az_d dump_d gate_d] sequencer

* controls to the channel
Actl [gate_d dump_d az_d strobe_d g0_d g1_d g2_d] [gate dump az strobe g0 g1 g2] control_bridge
.model control_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)

* echo, 8 mV differential from 100 ohm each side
Aechop [echo_d] [echo_p] echo_pos
Aechon [echo_d] [echo_n] echo_neg
.model echo_pos dac_bridge(out_low=0 out_high=4m out_undef=0 t_rise=100p t_fall=100p)
.model echo_neg dac_bridge(out_low=0 out_high=-4m out_undef=0 t_rise=100p t_fall=100p)
Rsp echo_p inp 100
Rsn echo_n inn 100

Xchan vdd 0 inp inn ibias g0 g1 g2 vthp vthn gate dump az strobe det channel
Cdet det 0 20f

* breakpoints at the wrapper's output edges
* Icarus runs ahead to the end of each analog step.  When an output edge falls
* inside a long step, ngspice shortens the step, may then cut it further for
* truncation error, and lands behind Icarus, which stops the run with a time
* reversal.  These unloaded sources put a timepoint on every edge: gate, echo
* and gate end each period, strobe and az each cycle, and reset and start-up.
* They follow RANGE, ECHO_DELAY and the reset time of the wrapper.
Vedge_gate edge_gate 0 pulse(0 1 1183.5n 250p 1n 1.75n 270n)
Vedge_cycle edge_cycle 0 pulse(0 1 9559.5n 3n 3n 192n 8640n)
Vedge_start edge_start 0 pwl(0 0 1n 0 10.5n 1 1087.5n 0)
Redge_gate edge_gate 0 1k
Redge_cycle edge_cycle 0 1k
Redge_start edge_start 0 1k

* A step that ends on an edge was still rejected now and then while the VGA
* slews or the comparator kicks back, so we also hold steps to 100 ps from
* 0.5 ns before each gate to 1.6 ns into it, and from the strobe to just past
* the rise of az.  That costs about 15% of the run time.
Vedge_fine edge_fine 0 pwl(0p 0 100p 1 200p 0 300p 1 400p 0 500p 1 600p 0
+ 700p 1 800p 0 900p 1 1n 0 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1
+ 1.8n 0 1.9n 1 2n 0 2.1n 1 270n 0) td=1183n r=0
Vedge_settle edge_settle 0 pwl(0p 0 100p 1 200p 0 300p 1 400p 0 500p 1 600p 0
+ 700p 1 800p 0 900p 1 1n 0 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1
+ 1.8n 0 1.9n 1 2n 0 2.1n 1 2.2n 0 2.3n 1 2.4n 0 2.5n 1 2.6n 0 2.7n 1 2.8n 0
+ 2.9n 1 3n 0 3.1n 1 3.2n 0 3.3n 1 3.4n 0 3.5n 1 3.6n 0 3.7n 1 3.8n 0 3.9n 1
+ 4n 0 4.1n 1 4.2n 0 4.3n 1 4.4n 0 4.5n 1 4.6n 0 4.7n 1 4.8n 0 4.9n 1 5n 0
+ 5.1n 1 5.2n 0 5.3n 1 5.4n 0 5.5n 1 5.6n 0 5.7n 1 5.8n 0 5.9n 1 6n 0 6.1n 1
+ 6.2n 0 6.3n 1 6.4n 0 6.5n 1 6.6n 0 6.7n 1 6.8n 0 6.9n 1 7n 0 8640n 0) td=9559n r=0
Redge_fine edge_fine 0 1k
Redge_settle edge_settle 0 1k

* The output latch powers up in either state, so we start it low: the hit
* then needs a real decision at the first strobe.
.ic v(xchan.xcomp.q)=0
