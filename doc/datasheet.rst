regal-echo datasheet
====================

regal-echo is the coherent baseband channel of an impulse-radar vital-sign
sensor for a chest-worn patch, on SKY130 at 1.8 V.  It takes the differential
output of the homodyne mixer and gives one detection bit per cycle.  A
two-stage dB-linear VGA amplifies the echo, a Gm-C integrator collects it in a
3 ns gate in each of 32 pulse periods of 270 ns, and a StrongARM comparator
compares the result with a threshold.  Between cycles the integrator is
dumped and an auto-zero servo stores the offset current of the whole chain,
so the next 32 windows do not integrate it.  A SystemVerilog sequencer runs
the cycle from a 333.33 MHz clock, and a real-number SystemVerilog model of
the channel serves the chip's own simulations.

The main figure: 32 echoes of 8 mV and 1 ns at top gain give about 286 mV at
the integrator output at typical, and the threshold is half of that.  The
channel fires on them and stays silent without them at every corner and in
every mismatch sample of the sign-off.

Changes from the reference receiver
-----------------------------------

The reference is the receiver of E. Ragonese et al., "A Fully Integrated
24GHz UWB Radar Sensor for Automotive Applications" (ISSCC 2009, paper 18.1,
the receiver description and Figure 18.1.5).  Its baseband is an AC-coupled
two-stage cascode VGA with digitally selected loads (6 to 36 dB, 2 GHz) and a
coherent Gm-C integrate-and-dump with offset compensation, in SiGe BiCMOS at
2.5 V.  We carry that baseband into SKY130 CMOS at 1.8 V with these changes:

* The bipolar cascode stages become nfet_01v8_lvt differential pairs with
  res_high_po loads.  At 1.8 V there is no room for a cascode on top of a
  resistor load with the swing we need, and the lvt pairs give the most
  transconductance per microamp.
* The gain runs from 6 to 30 dB in eight dB-linear steps of 24/7 dB, set by
  three bits.  Stage 1 switches its degeneration (g2) and a load shunt (g0),
  stage 2 a load shunt (g1).  The top 6 dB of the reference would cost a
  third stage.
* The bandwidth is 200 MHz instead of 2 GHz.  An integrate-and-dump only
  needs the area of the pulse inside the gate, not its shape, so the VGA may
  smear a 1 ns echo over about 2 ns as long as it stays inside the 3 ns gate.
* The RX time gate moves from the RF correlator to the integrator's output.
  The transconductor runs all the time and its current is steered into the
  integration caps for 3 ns, into a dump load otherwise, and into the hold
  caps during auto-zero.
* Offset compensation becomes an auto-zero servo.  During dump, with the gate
  closed and the VGA input tied, a low-gm correction transconductor stores the
  offset current of the chain on hold capacitors and subtracts it for the
  next 32-window cycle.

Ports
-----

The analog channel is the subcircuit ``channel`` (``spice/channel.spice``).
Controls are active high and full swing.

=========  =========  ==========================================================
port       direction  function
=========  =========  ==========================================================
vdd, vss   supply     1.62 to 1.98 V
inp, inn   in         mixer output, AC coupled inside (4 pF, 200 kohm)
ibias      in         20 uA reference current into the bias block
g0 g1 g2   in         gain code k = 4 g2 + 2 g1 + g0, gain 6 + 24k/7 dB
vthp vthn  in         detection threshold, differential, around vcm
gate       in         integration window, 3 ns
dump       in         integrator reset; high with az low (dump alone) it also
                      holds the hold nodes at vcm and the coupling caps' inner
                      plates at vcmi
az         in         auto-zero, also ties the VGA input
full_tail  in         full hold-loop tail, high only in the first three periods
                      of the start-up auto-zero
blank      in         transmit blanking, shorts the coupling caps' inner plates
                      through about 100 ohm
strobe     in         comparator clock
det        out        detection bit, valid from the fall of strobe to the next strobe
=========  =========  ==========================================================

The sequencer (``rtl/sequencer.sv``) drives gate, dump, az, full_tail,
blank, strobe and g.

=========  =========  ==========================================================
port       direction  function
=========  =========  ==========================================================
clk        in         333.33 MHz, one period of the radar is 90 clocks
rst_n      in         reset, active low, asserted asynchronously and released
                      through a two-flop synchroniser, only after vdd and
                      ibias have settled
rng[6:0]   in         gate position in clocks after tx, clamped to 3..89
gain[2:0]  in         gain request, taken at the start of az only
tx         out        transmit pulse, one clock at count 0 of every period
blank      out        three clocks from tx, every period after the release
gate       out        one clock at count rng of periods 0 to 31 of a cycle
strobe     out        one clock, 2 clocks after the 32nd gate
dump, az   out        64 clocks from 4 clocks after the 32nd gate
full_tail  out        first three periods of the start-up auto-zero
g[2:0]     out        registered gain code for the channel
=========  =========  ==========================================================

The model (``model/channel_model.sv``) has the channel's function on real
ports: ``vin`` (differential input in volts), ``g``, ``gate``, ``dump``,
``az``, ``strobe`` in, ``vout`` (integrator output in volts) and ``det`` out.
It reads its parameters from the file given as ``+model_params=FILE``.

Operating conditions
--------------------

==========================  ==============================================
condition                   value
==========================  ==============================================
supply                      1.62 to 1.98 V
temperature                 -20 to 85 C
bias reference              20 uA into ibias
source impedance            100 ohm each side
echo at the input           8 mV differential, 1 ns, every 270 ns,
                            starting 0.25 ns after gate rises
threshold                   143 mV differential, centred on 0.485 vdd
integrator common mode      vcm = 0.485 vdd
==========================  ==============================================

Every detection figure in this datasheet takes the echo at that place in the
gate, with 100 ps edges on both.  The VGA delays and widens the echo, so an
echo that arrives later in the gate is integrated only in part.  An 8 mV echo
in the last nanosecond of the gate is not detected at ss_hot.  Gate positions
step by one clock, the width of the gate, so an echo that arrives near the
boundary between two positions is cut short at either of them and can be
missed at the slow corners.

Sequence
--------

One radar period is 90 clocks of 3 ns (270 ns), and a cycle is 32 periods
(8.64 us).  While rst_n is low the sequencer holds dump high and az low.
After the synchronised release it keeps dump alone for 4 periods, so the
CMFB nulls the dump current with gc conducting and the coupling caps' inner
plates settle at vcmi, and then runs a start-up auto-zero of 4 periods.  The
hold loop has its full tail in the first three of them and its small tail in
the last, so the start-up auto-zero ends like every later one.

rst_n must be released only after vdd and ibias have settled, as in the
power-up testbench, which releases it 0.5 us after both ramps end.  The
start-up auto-zero stores the chain's offset at the bias of the moment.  When
rst_n was released while ibias was still rising, at ss_cold, the start-up
auto-zero ended with the hold common mode far below vcm and the next
auto-zero did not bring it back.  With mismatch the stored correction was
then wrong enough for a cycle without echo to fire.  A power-on reset that
watches vdd alone is therefore not enough.

==================  ==========================================  ============
phase               when                                        length
==================  ==========================================  ============
tx                  count 0 of every period                     1 clock
blank               counts 0 to 2 of every period               3 clocks
gate                count rng of periods 0 to 31                1 clock
strobe              2 clocks after the 32nd gate                1 clock
dump and az         from 4 clocks after the 32nd gate           64 clocks
settle              from the end of az to the next gate         at least 22 clocks
dump alone          after the release of rst_n                  4 periods
start-up az         after dump alone, full tail in the first 3  4 periods
==================  ==========================================  ============

A gain or range request that arrives in the middle of a cycle waits for the
next az, so every new code is trimmed before it is used.  When rng decreases,
the first gate of the next cycle moves to the following period to keep the 22
clocks of settling.

Results
-------

Every figure below comes from the sign-off of ``signoff/regal_echo.toml`` in
the CI run of revision 20c6ca4, except the drawn core's row, which comes from
``signoff/int_core.toml`` in the same run, and the records at the end, which
come from ``make model-records`` and ``make yield`` on earlier revisions, as
named there.  The worst figure over tt, ss_cold,
ss_hot and ff_hot is given, with its corner.  The view says what was
simulated: "extracted" is the channel with the integrator core extracted from
its layout and the VGA, bias and comparator as schematics with estimated wire
loads.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - figure
     - limit
     - worst (where)
     - view
   * - detection after 32 echoes, 8 samples a corner
     - fires
     - fires in all 32 runs, 52.1 mV over the threshold (ss_hot sample 7)
     - extracted
   * - no detection without echo, 8 samples a corner
     - silent
     - silent in all 32 runs, 127.1 mV under the threshold (ss_hot sample 3)
     - extracted
   * - output after 32 windows at tt
     - threshold at half of it
     - 279 mV, threshold 143 mV (tt)
     - extracted
   * - gain step
     - within 0.5 dB of 24/7 dB
     - 0.19 dB (ff_hot)
     - schematic VGA, extracted core as load
   * - gain at each code
     - within 2.5 dB of 6 + 24k/7 dB
     - 1.17 dB (ff_hot)
     - schematic VGA, extracted core as load
   * - VGA bandwidth at top gain
     - at least 200 MHz
     - 231 MHz (ss_hot)
     - schematic with wire loads
   * - output after 32 windows against 32 single steps
     - within 10%
     - 3.85% (ss_hot)
     - extracted
   * - residual offset at the VGA input, 30 samples
     - within 1 mV at 3 sigma
     - 0.33 mV (ss_cold)
     - extracted
   * - input-referred noise at 10 MHz
     - at most 8 nV/rtHz
     - 6.51 nV/rtHz (ss_hot), an estimate from .noise
     - extracted
   * - supply current while integrating
     - at most 6 mA
     - 2.59 mA (tt)
     - extracted
   * - CMFB phase margin
     - at least 50 degrees
     - 60.7 degrees (ff_hot)
     - schematic
   * - servo phase margin
     - at least 50 degrees
     - 83.7 degrees (ff_hot), both hold-loop tails
     - schematic
   * - start-up after a 10 us supply ramp
     - within 5 us
     - 2.21 us (ff_hot), each node within 20 mV of its operating point
     - extracted
   * - model against transistors, output after 32 windows
     - within 5%
     - 1.23% (ff_hot)
     - model, extracted
   * - model cycles
     - at least 100
     - 100
     - model
   * - sequencer bench around the model
     - no failure, at least 100 checks
     - 0 failures in 495,351 checks
     - RTL and model
   * - unknown outputs after reset
     - none
     - 0
     - RTL in Icarus
   * - sequencer routed on sky130hd, 5% derate
     - no violation, no negative slack
     - 0 violations, setup 0.237 ns, hold 0.122 ns
     - routed netlist, ss_n40C_1v60 and ff_n40C_1v95
   * - comparator offset, 30 samples
     - within 5 mV at 3 sigma
     - 4.18 mV (tt)
     - schematic
   * - comparator kickback
     - at most 2 mV
     - 1.20 mV (ff_hot)
     - schematic
   * - gain change from code 6 to 7 in mid-cycle
     - quiet, then a hit at code 7
     - quiet and a hit (tt and ss_hot)
     - extracted
   * - drawn core alone, 32 windows against 32 single steps
     - within 10%
     - 2.83% (ss_hot)
     - extracted int_core
   * - power-up from a 10 us supply ramp: first cycle, second cycle
     - silent, then fires
     - silent, then fires (every corner)
     - extracted
   * - hold common mode against vcm as the start-up auto-zero ends
     - within 50 mV
     - 43.9 mV (ss_cold)
     - extracted
   * - out32 moved by 100 mV x 1 ns of leakage at the end of every tx clock
     - at most 5 mV
     - 0.18 mV (ss_hot); 44.3 mV at tt with the blanking switch held open
     - extracted

Detection against echo amplitude
--------------------------------

The real-number model runs the records that are too long for transistors
(``make model-records``).  With the parameters of the sign-off run above, 20
mismatch draws of seed 11 (comparator offset and residual offset at the
sign-off's 3-sigma spread, and the sign-off's input noise) of 40 cycles each
give the detection probability per cycle below.  No draw gave a false alarm
in any of the 400 cycles without echo at either corner.

.. list-table::
   :header-rows: 1

   * - echo (mV)
     - detection, tt
     - detection, ss_hot
   * - 3
     - 0.235
     - 0.100
   * - 3.25
     - 0.328
     - 0.100
   * - 3.5
     - 0.383
     - 0.100
   * - 3.75
     - 0.458
     - 0.100
   * - 4
     - 0.542
     - 0.147
   * - 4.25
     - 0.600
     - 0.210
   * - 4.5
     - 0.635
     - 0.305
   * - 4.75
     - 0.700
     - 0.360
   * - 5
     - 0.797
     - 0.432
   * - 6
     - 1.000
     - 0.688
   * - 8
     - 1.000
     - 1.000

Without mismatch the threshold sits at an echo of about 4.0 mV at tt and
5.3 mV at ss_hot.  The residual offset after auto-zero widens the transition,
because 0.25 mV at the VGA input (one sigma) moves the 32-window output by
about 30 mV in the model at tt.  ``make yield`` ran the detection bench on transistors with 30
samples of seed 7 at ss_hot and ss_cold on revision 4a50d4a: all 60 samples
fired on the 8 mV echo and none fired without it, with 25 mV of margin at
worst (ss_hot).


Curves
------

.. image:: img/vga_gain.png

Gain per code at the four locked corners (vga_gain, schematic VGA with the
extracted core as its load).

.. image:: img/detect_tt.png

Detection at tt: a cycle of 32 echoes, then a cycle without echo (detect,
extracted core).

.. image:: img/windows.png

Output against the number of windows at tt, read 1 ns after each gate
closes (detect, extracted core, CI run of revision 20c6ca4).  The model's curves
come back with the next run of ``make model-records``.

.. image:: img/residual_offset.png

Residual offset at the VGA input after auto-zero, every mismatch sample of
the sign-off (offset, extracted core, 30 samples a corner).

.. image:: img/noise_shares.png

Input noise power with each block's share (noise, a .noise estimate of the
chain with the gate open).  The extracted core counts as one share because its
devices lose their leaf names.

.. image:: img/detection_probability.png

Detection probability and false-alarm rate per cycle against echo amplitude,
from the model with the sign-off's residual offset, comparator offset and
noise (``make model-records`` on revision 4a50d4a, before the changes of
revision 20c6ca4).

.. image:: img/int_core.png

The drawn integrator core: transconductor, CMFB and servo.
