# regal-echo

regal-echo is the coherent baseband channel of an impulse-radar vital-sign
sensor for a chest-worn patch, built on SKY130 at 1.8 V.  It takes the
differential output of the homodyne mixer, amplifies it in a two-stage
dB-linear VGA (6 to 30 dB in eight steps), integrates the gated echo of 32
pulse periods on a Gm-C integrator, and strobes a StrongARM comparator against
a threshold.  An auto-zero servo stores the offset current of the whole chain
at the integrator's output once every 32-window cycle and cancels it there
for the next cycle, so a millivolt of offset does not become a false alarm.
A SystemVerilog sequencer opens the gate, counts windows, dumps, runs
auto-zero and strobes the comparator.  The integrator core (transconductor,
CMFB and servo) is drawn, and every bench that uses it simulates its
extracted netlist.

```
            +------------------------------- channel ---------------------------------------+
 inp/inn -->| vga_stage1 --> vga_stage2 --> gm_int ==X==> steer --gate--> intp/intn --> strongarm --> det
  (mixer)   | AC coupling,   g1             |  ^          |  --dump--> dp/dn (dump load)   ^  ^
            | tie, g2, g0                   |  |          |  --az----> hp/hn (hold caps)   |  strobe
            |                               |  +-- corr <-- az_servo <------+           vthp/vthn
            |                               +----- vcmfb <-- cmfb <-- dp/dn common mode
            | bias <-- ibias       gate dump az strobe g[2:0] <-- sequencer <-- clk rst_n rng gain
            +-------------------------------------------------------------------------------+
                                            \_______ int_core, drawn ________/
```

## Results

The figures below come from the sign-off inside CI (`.ci/run`) on a clean
clone of revision 20c6ca4, on this machine with 8 cores, where
signoff/regal_echo.toml ended in SIGNOFF PASS.  The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -20 C, res and cap high), ss_hot (1.62 V, 85 C, res
and cap high) and ff_hot (1.98 V, 85 C, res and cap low).  A row with samples
runs fixed-seed mismatch at its corners.  "Extracted" means that int_core is
the capacitance extraction of its layout, with the VGA, bias and comparator
as schematics with estimated wire loads.

| row | limit | worst figure | where | view | result |
|---|---|---|---|---|---|
| detect_typical_hit | hit = 1 | 1 | tt | extracted | met |
| detect_typical_quiet | false_alarm = 0 | 0 | tt | extracted | met |
| threshold_half | 0.45 to 0.55 | 0.512 | tt | extracted | met |
| detect_hit | hit = 1 | 1 in all 32 runs, smallest hit margin 52.1 mV | ss_hot sample 7, 4 corners x 8 samples | extracted | met |
| detect_quiet | false_alarm = 0 | 0 in all 32 runs, smallest quiet margin 127.1 mV | ss_hot sample 3, 4 corners x 8 samples | extracted | met |
| vga_step | at most 0.5 dB | 0.192 dB | ff_hot | schematic, extracted core as load | met |
| vga_gain | at most 2.5 dB | 1.170 dB | ff_hot | schematic, extracted core as load | met |
| vga_bandwidth | at least 200 MHz | 231.2 MHz | ss_hot | schematic with wire loads | met |
| windows_linearity | at most 10% | 3.85% | ss_hot | extracted | met |
| residual_offset | within 1 mV, 3-sigma | 0.335 mV | ss_cold, 30 samples (0.283 at ff_hot) | extracted | met |
| residual_offset_stretch | within 0.5 mV, 3-sigma | 0.335 mV | ss_cold, 30 samples | extracted | stretch, met |
| input_noise | at most 8 nV/rtHz | 6.51 nV/rtHz | ss_hot (5.31 at best) | extracted, a .noise estimate of the whole chain with the gate open | met |
| input_noise_stretch | at most 4 nV/rtHz | 6.51 nV/rtHz | ss_hot | extracted | stretch, missed |
| supply_current | at most 6 mA | 2.59 mA | tt | extracted | met |
| cmfb_phase_margin | at least 50 deg | 60.7 deg | ff_hot | schematic leaves | met |
| servo_phase_margin | at least 50 deg | 83.7 deg | ff_hot, worst of both loops on both tails | schematic leaves | met |
| startup | at most 5 us, every node within 20 mV of its operating point | 2.21 us | ff_hot | extracted | met |
| model_agreement | at most 5% | 1.23% | ff_hot | model against extracted | met |
| model_cycles | at least 100 | 100 | every corner | model | met |
| sequencer_bench, sequencer_bench_checks | 0 failures, at least 100 checks | 0 failures in 495,351 checks | no corner | sequencer RTL and model | met |
| sequencer_reset | 0 unknown outputs | 0 | no corner | sequencer RTL in Icarus | met |
| sequencer_routed, _setup, _hold, _derate | 0 violations, slack at least 0, derate at least 5% | 0, 0.237 ns, 0.122 ns, 5% | ss_n40C_1v60 and ff_n40C_1v95 | routed sky130hd netlist | met |
| tie_release_stored (own) | at most 0.1 mV | 0.0095 mV | ff_hot | schematic, extracted core as load | met |
| vga_gain7_mismatch (own) | within 0.5 dB, 3-sigma | 0.40 dB | ss_hot, 30 samples | schematic, extracted core as load | met |
| comparator_offset (own) | within 5 mV, 3-sigma | 4.18 mV | tt, 30 samples | schematic | met |
| comparator_kickback (own) | at most 2 mV | 1.20 mV | ff_hot | schematic | met |
| gain_change_quiet, _hit, _held (own) | no false alarm, a hit, g held | 0, 1, 0 | tt and ss_hot | extracted | met |
| model_hits, model_quiet (own) | 50 of 50 hits, no false alarm | 50, 0 | every corner | model | met |
| gmr_gain_margin (own) | at least 6 dB | 7.50 dB | ff_hot | schematic | met |
| icm_phase_margin (own) | at least 50 deg | 96.9 deg | ss_cold | schematic leaves | met |
| vcmi_impedance_peaking (own) | at most 6 dB | 3.06 dB | ff_hot | schematic | met |
| vcmi_step_overshoot (own) | at most 50% | 37.0% | ff_hot | schematic | met |
| vcmi_step_settle (own) | at most 1 us | 355 ns | ss_hot | schematic | met |
| powerup_quiet, powerup_hit (own) | no false alarm in the first cycle, a hit in the second | 0, 1 | every corner | extracted | met |
| powerup_hold_cm (own) | at most 50 mV | 43.9 mV | ss_cold | extracted | met |
| blanking_shift (own) | at most 5 mV | 0.175 mV | ss_hot | extracted | met |
| core_linearity (own, int_core) | at most 10% | 2.83% | ss_hot | extracted, int_core alone | met |

All six planted faults of that configuration were caught (770 s): the g0
shunt gate in phase by vga_step, the series switches left closed by
tie_release_stored, the inverted g2 switch by model_hits, the start-up device
left off by startup, and the early strobe and the inputs loaded through the
whole of az by sequencer_bench.  The layout fault is caught by LVS in the
int_core configuration.

The same CI run signed off the other two configurations: int_core SIGNOFF
PASS (DRC in both decks, LVS, extraction, core_linearity 2.03 to 2.83%, its
layout fault caught by LVS) and crossings SIGNOFF PASS (vga_step 0.435 dB,
vga_gain 1.71 dB, residual offset 0.299 mV at 3 sigma and linearity 4.54%,
all at ss_lowrc).  CI (`.ci/run` from a clean clone
of revision 20c6ca4 with an empty HOME, beside a copy of the shared folder, on 8
cores) took 64.9 minutes of wall time and 385 CPU-minutes: the builds,
the three sign-offs and 140 passed tests, with exit code 0.  That is over
the 30 minutes that CI aims at (see CPU time below).

The input noise at 10 MHz is 5.39, 5.31, 6.51 and 5.86 nV/rtHz at tt,
ss_cold, ss_hot and ff_hot, with the VGA's share of the noise power 53, 57,
56 and 52% and the extracted core the rest (noise, same CI run).  On the
schematic core the core's part splits into about 38% transconductor, 5%
gc and 4% CMFB sources at tt.

The residual offset's terms were broken down at ss_cold on the extracted core
with the 30 samples of the offset bench, run outside the sign-off before
stage 1's new devices moved behind its signal path: the hold loop's current
at the end of az is 79 nA sigma (17 uV at the input), the part correlated
with the untrimmed offset 11 uV, the blanking switch's injection 1 uV, the
stored-current error from injection and droop about 37 uV, and a charge per
window from the gate edges in gm_int's steering 71 uV, all at 1 sigma.  The
droop from the first to the last gate of the cycle is 65 uV sigma.

The leakage pulse of the blanking bench, 100 mV x 1 ns at the end of every
tx clock, moves out32 by 44.3 mV at tt and 34.4 mV at ss_hot with the plate
switch held open (`make blanking-off` on revision e06dee5), against 0.023
and 0.175 mV with blanking.

The detection bench at tt gives an output of 279 mV after 32 windows with
the redrawn core, and the threshold stays at 143 mV, half of the 286 mV
measured with the first drawn core when it was set.  The threshold is centred on vcm, the integrator's
common mode, because the comparator's signal and threshold pairs share one
tail.  The datasheet is `doc/datasheet.rst`, and its plots in `doc/img` are
made by `make plots` (`tools/plots.py`) from the run folders of a sign-off
and the model records.

![VGA gain per code](doc/img/vga_gain.png)
![detection at tt](doc/img/detect_tt.png)

## Drawn core

int_core is drawn by `layout/int_core.py`, one klayout.db script that places
the kit's device cells and wires each net by listed segments.  The device
cells come from Magic's generator for SKY130 (`layout/devices.tcl`), because
the kit's KLayout cells do not cover the lvt devices or res_high_po.  The
script draws gm_int, cmfb and az_servo, then int_core, which places the three
leaves and wires corrp, corrn, hp, hn, dp, dn, vcmfb, the controls and the
bias lines between them.  `make layout` writes the GDS into `build/gds`.

| structure | how it is drawn |
|---|---|
| Gm input pair XMIP/XMIN | four units each, ABBA twice, a dummy at each end |
| gc pair XMGP/XMGN | the same, with its degeneration between the halves |
| integration, hold and dump caps | side-by-side MIM pairs with the same neighbours |
| corrp/corrn and hp/hn | straight from gm_int into az_servo, mirrored (hp dp intp, corrp, corrn, intn dn hn), two tracks apart |
| buffers, delay chains, decode and steering drivers | bottom row of gm_int, the far edge from the caps, inside a substrate tap ring |
| servo controls (dump, full_tail, the dump-alone decode) | far right of az_servo inside a substrate tap ring; dump and full_tail reach the servo under gm_int |
| hold-loop tails and hold switches | the small tail XMSS beside the full tail XMST, the two hold switches side by side next to XMR |
| ports | labelled on metal in the top cell of each of the four cells |

`signoff run signoff/int_core.toml` (kind analog) checks DRC in the KLayout
deck and Magic's full rules, LVS with netgen and a capacitance-only
extraction, and holds the project's own row core_linearity (the 32-window
output of int_core alone within 10% of 32 steps) at the four corners.  The
core was redrawn for the servo's small hold-loop tail, its hold switches and
their controls.  In the CI run of revision 20c6ca4 it ended in SIGNOFF PASS,
with core_linearity at 2.83% at ss_hot (2.03% at best), and the planted
layout fault (vcm and vcmfb swapped where cmfb meets gm_int) was caught by
LVS.

| cell | area | wiring capacitance |
|---|---|---|
| int_core | 95,576 um2 | 3,195 fF |
| gm_int | 39,601 um2 | 1,977 fF |
| az_servo | 18,639 um2 | 763 fF |
| cmfb | 3,478 um2 | 156 fF |

The drawn wiring costs about 9% of the step per window against the
schematic: Magic adds 87 fF between the plates of every 31.5 um MIM, each X
node carries about 70 fF of wiring, and intp and intn about 130 fF.  The
control buffers and delay stages are sized for their drawn loads, which
brought the extracted step at ss_cold from 78% to 91% of the schematic's.

![drawn integrator core](doc/img/int_core.png)

## Real-number model

`model/` holds a SystemVerilog model of the channel for the chip's own
simulations, one module a block: `vga_model`, `gm_int_model`,
`az_servo_model` and `comparator_model`, wired in `channel_model` with real
ports between them.  The blocks step together on a 20 ps tick that runs only
around an echo or a gate, so 100 detection cycles (864 us) take about 20 s in
Icarus.  Compile with `iverilog -g2012 -I model model/*.sv` and give the
parameters as `+model_params=FILE`, one `name value` a line.  Without a file
the typical values in the modules stand.

The model bench (`benches/model_bench.py`, a command bench of the sign-off)
takes every parameter from short runs of the corner's own transistors, runs
the detection bench's first cycle on transistors as the reference, and then
runs the model for 100 cycles with the sequencer's RTL driving it, echoes in
every other cycle.  It prints the model's output after 32 windows against the
reference (model.error_pct), the cycles run, and the hits and false alarms.

| parameter | taken from |
|---|---|
| vga.gain_db_0 to 7 | AC at 10 MHz of the bias and both stages with the extracted core as load, at each code (`benches/model/vga.sp`) |
| vga.f_highpass_hz | the same AC at code 7, where its low-frequency side falls to 0.707 |
| vga.f_pole1_hz, vga.f_pole2_hz, vga.delay_ns | two real poles and a delay fitted to the code 7 AC from 20 MHz to 2 GHz |
| vga.v_limit | the soft output limit that gives the model's echo at the VGA output the area of the transistors' echo in a transient of the same deck |
| gm.k_per_ns | Gm/C, from a 40 mV input held for 1 ns in the middle of the gate, on the extracted core alone (`benches/model/core.sp`) |
| gm.t_open_ns, gm.t_close_ns | 40 mV inputs that end, or start, 1.5 ns into the gate |
| gm.v_limit | the ratio of the steps for 250 mV and 40 mV held across the gate |
| gm.loss_pct | two empty gates at about 42 mV of output |
| gm.pedestal_mv | an empty gate after the start-up auto-zero |
| gm.capture | the step that one echo through the VGA leaves on the core, against Gm/C times the VGA output's area inside the window (`vga.sp`) |
| servo.residual_pct | an empty gate after a start-up auto-zero that trimmed 30 mV of offset at the core input |
| servo.droop_pct_per_us | the same 7.6 us later |
| comparator.offset_mv, comparator.kick_held_mv | the comparator bench (`benches/comparator.sp`) |
| comparator.threshold_mv | the detection harness's threshold |

In the CI run of revision 20c6ca4:

| corner | transistors, out32 | model, out32 | error | hits | false alarms | Gm/C | loss a window | capture |
|---|---|---|---|---|---|---|---|---|
| tt | 279.4 mV | 276.9 mV | 0.89% | 50 of 50 | 0 of 50 | 0.0386 /ns | 0.114% | 1.025 |
| ss_cold | 241.0 mV | 240.5 mV | 0.21% | 50 of 50 | 0 of 50 | 0.0333 /ns | 0.111% | 1.002 |
| ss_hot | 206.5 mV | 206.3 mV | 0.07% | 50 of 50 | 0 of 50 | 0.0302 /ns | 0.129% | 1.004 |
| ff_hot | 305.1 mV | 301.4 mV | 1.23% | 50 of 50 | 0 of 50 | 0.0449 /ns | 0.126% | 1.046 |

The model reads low at every corner, by 0.1 to 1.2%.  A capture above 1 means
that the steering passes on a little more charge than Gm/C times the area
inside the window, because the fold nodes are already charged when the gate
opens.  The bench takes about 2 CPU-minutes a corner: the transistor cycle
about 70 s, the VGA deck 30 s, the core deck 12 s, the comparator deck 8 s
and the model 20 s.

### Model records

`make model-records` (`tools/model_records.py`, `RECORD_CORNERS="tt ss_hot"`,
`RECORD_SAMPLES=20`) runs the model with the parameters of the last sign-off
run at a corner.  Each of 20 mismatch draws (seed 11) gets a comparator offset
and a residual offset from the sign-off's 3-sigma figures at that corner, the
latter as a pedestal per window, and the sign-off's input noise is drawn once
a window at the integrator.  Each draw runs 40 cycles, echoes in every other
one, so a probability below counts 400 cycles.  The run on the parameters of
revision 4a50d4a took 7.8 minutes with 8 jobs (61 CPU-minutes):

| echo (mV) | detection, tt | false alarms, tt | detection, ss_hot | false alarms, ss_hot |
|---|---|---|---|---|
| 3 | 0.235 | 0.000 | 0.100 | 0.000 |
| 3.25 | 0.328 | 0.000 | 0.100 | 0.000 |
| 3.5 | 0.383 | 0.000 | 0.100 | 0.000 |
| 3.75 | 0.458 | 0.000 | 0.100 | 0.000 |
| 4 | 0.542 | 0.000 | 0.147 | 0.000 |
| 4.25 | 0.600 | 0.000 | 0.210 | 0.000 |
| 4.5 | 0.635 | 0.000 | 0.305 | 0.000 |
| 4.75 | 0.700 | 0.000 | 0.360 | 0.000 |
| 5 | 0.797 | 0.000 | 0.432 | 0.000 |
| 6 | 1.000 | 0.000 | 0.688 | 0.000 |
| 8 | 1.000 | 0.000 | 1.000 | 0.000 |

The threshold sits at an echo of about 4.0 mV at tt and 5.3 mV at ss_hot
without mismatch.  The transition is wide because the residual offset of a
draw moves the output after 32 windows by about 30 mV for each 0.25 mV at the
VGA input, which is one sigma of the measured spread.  No draw gave a false
alarm, and every draw detected the 8 mV echo at both corners.

The output against the number of windows, from the same command at each
corner's parameters, falls behind n times the first step by 3.1% (ss_cold) to
3.5% (ff_hot) after 32 windows, against 3.2% to 4.1% on transistors
(windows_linearity).  The records are written to `build/records`.

## Sequencer

`rtl/sequencer.sv` runs the cycle from a 333.33 MHz clock.  Its period
counter is a divide-by-8 prescaler and a 4-bit count whose end is decoded one
count ahead, the settle count after az is an LFSR, and every output leaves a
flop, so no path carries more than a 4-bit compare.  Three command benches
judge it with no analog corner: `seq_bench` (the sequencer driving the model,
with the monitor of `benches/seq_monitor.sv`), `seq_reset` (unknown outputs
after reset in Icarus) and `seq_flow` (`benches/seq_flow.sh`, the stock
OpenROAD flow on sky130hd with `flow/sequencer/config.mk`, repaired and
timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate in the SDC).  The
sequencer releases rst_n through a two-flop synchroniser of its own, so the
flow times the release from the rising edge and rst_n itself is a false path.
After the release it holds dump alone for 4 periods and then runs the
start-up auto-zero for 4 periods, the first three with full_tail high.  blank
is high for the tx clock and the two after it, and rng is clamped to 3..89,
so a gate never falls inside a blank.

In the CI run of revision 20c6ca4 the routed sequencer had no violation,
0.237 ns of setup slack at ss_n40C_1v60 and 0.122 ns of hold slack (the
removal check from the synchroniser at ff_n40C_1v95), with the 5% derate read
back from the flow's final SDC.  seq_bench ran 495,351 checks with no failure:
the power-up schedule clock for clock, rng at 0, 1, 2, 3, 22, 23, 89, 90 and
127, and rng and gain changed in the first, middle and last clock of az and
in the clock after.  seq_reset found no unknown output, blank and full_tail
included, over 96 reset points.  `tests/cases/sequencer_reference.sv` is an
independent model of the same schedule, and the two give the same outputs on
all 168,100 clocks of `tests/test_seq_schedule.py`.

## Mismatch yield

`make yield` runs detect with 30 samples of another draw (seed 7) at ss_hot
and ss_cold, on the extracted core.  With the comparator of revision 4a50d4a
(`signoff sim signoff/regal_echo.toml detect --corner ss_hot` and then
`--corner ss_cold`, each `--samples 30 --seed 7`, the same runs as `make
yield`):

| corner | samples | hits | false alarms | out32 | smallest hit margin | smallest quiet margin |
|---|---|---|---|---|---|---|
| ss_hot | 30 | 30 | 0 | 168 to 266 mV | 25.2 mV (sample 70010) | 109.9 mV |
| ss_cold | 30 | 30 | 0 | 200 to 280 mV | 57.2 mV (sample 70007) | 110.0 mV |

Before the threshold caps moved to a copy of the integrator's common-mode
node, sample 70010 at ss_hot reached 168 mV against the 143 mV threshold and
did not fire (the `make yield` runs of revisions 5d8a3ad and a26e3cb, 29 of
30 at ss_hot).  Six of the 30 ss_hot samples come within 50 mV of the
threshold.  The two corners took about 50 CPU-minutes each.

## Crossed corners

`make crossings` runs every bench once at the crossings that the
specification's ranges allow beside the locked corners, and then the residual
offset with 30 samples at the two slow crossings.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ff_cold | ff | 1.98 V | -20 C | low |
| ff_lowv | ff | 1.62 V | 85 C | low |
| ss_lowrc | ss | 1.62 V | 85 C | low |
| ff_highrc | ff | 1.98 V | 85 C | high |
| ss_highv | ss | 1.98 V | -20 C | high |
| sf_hot | sf | 1.62 V | 85 C | nominal |
| fs_hot | fs | 1.62 V | 85 C | nominal |

| crossing | detect hit, quiet | out32 | vga_step | vga_gain | bandwidth | linearity | noise | startup | kickback, comparator without dummies |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 1, 0 | 364 mV | 0.24 dB | 0.64 dB | 370 MHz | 3.25% | 4.70 nV/rtHz | 1.26 us | 2.33 mV (missed) |
| ff_lowv | 1, 0 | 290 mV | 0.17 dB | 1.31 dB | 336 MHz | 5.63% | 6.11 nV/rtHz | 1.25 us | 2.39 mV (missed) |
| ss_lowrc | 1, 0 | 292 mV | 0.44 dB | 1.51 dB | 308 MHz | 4.87% | 6.23 nV/rtHz | 1.18 us | 2.55 mV (missed) |
| ff_highrc | 1, 0 | 217 mV | 0.37 dB | 0.38 dB | 262 MHz | 3.26% | 6.33 nV/rtHz | 1.43 us | 1.92 mV |
| ss_highv | 1, 0 | 272 mV | 0.19 dB | 0.52 dB | 252 MHz | 2.79% | 4.84 nV/rtHz | 1.25 us | 2.04 mV (missed) |
| sf_hot | 1, 0 | 253 mV | 0.07 dB | 0.72 dB | 283 MHz | 4.21% | 6.31 nV/rtHz | 1.20 us | 1.91 mV |
| fs_hot | 1, 0 | 244 mV | 0.15 dB | 0.79 dB | 265 MHz | 5.68% | 6.21 nV/rtHz | 1.33 us | 2.15 mV (missed) |

The noise column comes from the noise bench alone at each crossing on
revision 20c6ca4 (`signoff sim signoff/sweep/crossings.toml noise`); the noise
figures of the first run, up to 8.37 nV/rtHz at ff_highrc, were read from a
transient-fallback operating point and were wrong.  The other columns come
from the run of revision 5d8a3ad described below.  Every crossing meets the
specification's rows.  The phase margins are at least
59.5 degrees (cmfb), 83.5 (servo) and 94.0 (icm), supply current at most
3.3 mA and the stored tie charge at most 0.011 mV.  The comparator's own
kickback row missed at five crossings in that run.  With the eighth-size
dummies and the threshold caps on a copy of the integrator's common-mode node
(revision 4a50d4a) the comparator bench at the seven crossings gives 0.08 to
0.96 mV of kickback (ff_highrc at worst) and decides within 2.27 ns
(ss_lowrc), so that row now holds there too (`signoff sim
signoff/sweep/crossings.toml comparator` at each crossing).
threshold_half is defined at tt only, so its figure at a crossing is the
fixed threshold against that crossing's output and is not a row there.  The
lowest output, 217 mV at ff_highrc, still leaves 74 mV above the threshold.
The residual offset with 30 samples is within 0.70 mV 3-sigma at ss_lowrc and
0.73 mV at ff_lowv, against the 1 mV limit (the 0.5 mV stretch is missed).
The run was made on revision 5d8a3ad with int_core extracted and took 18.3
minutes of wall time and 49 CPU-minutes, four jobs at a time beside the yield
run.

In the first cut two crossings broke rows: vga_step at ss_lowrc (0.551 dB) and
ff_highrc (0.527 dB), and the residual offset at ss_lowrc (1.017 mV 3-sigma).
They are kept in CI in `signoff/crossings.toml`, whose rows name their corners
and hold the specification's limits: vga_step and vga_gain at both,
residual_offset with 30 samples and windows_linearity at ss_lowrc, on the
extracted core. In CI of revision 5d8a3ad that configuration ended in SIGNOFF
PASS: vga_step 0.440 dB and vga_gain 1.51 dB at worst, both at ss_lowrc, and
at ss_lowrc a residual offset of 0.70 mV 3-sigma and a linearity error of
4.87%.

## CPU time

Wall time of each run inside the sign-off of the CI run of revision 20c6ca4,
eight runs at a time on 8 cores, so each figure is somewhat above the run's
CPU time alone.  int_core is extracted where the bench uses it.

| bench | runs | wall time a run | core-minutes |
|---|---|---|---|
| detect | 33 | 237 s | 130 |
| offset | 120 | 62 s | 124 |
| powerup | 4 | 195 s | 13 |
| comparator | 64 | 10 s | 11 |
| blanking | 2 | 277 s (three transients) | 9 |
| gain_change | 2 | 188 s | 6 |
| vga_gain7 | 60 | 6 s | 6 |
| windows | 4 | 66 s | 4 |
| startup | 4 | 25 s | 2 |
| tie_release, vga_gain, servo_loop, vcmi_out, noise, supply, cmfb_loop, vga_bw, icm_loop, gmr_loop | 37 | 0 to 19 s | 5 |

The sign-off of signoff/regal_echo.toml took 2604 s for its rows, about
311 core-minutes of runs besides the model and the sequencer's commands.
detect is 1.5 times as slow as on revision 89a80db on the same machine and
load (one run at tt, 216 s against 318 s of wall time beside a CI run): the
blank edges every period cost about 12%, the longer start-up and the run
past it about 10%, and the redrawn core and controls the rest.  A first
harness that forced 100 ps steps around every tx clock cost another 34% and
was dropped.  The whole CI run is over its 30-minute aim, which stands in
`signoff/pending` (ci_time).

## Status

The single channel of the specification is built: the channel on the PDK's
devices, the drawn and extracted integrator core, the sequencer with its
bench, reset test and flow, and the real-number model with its bench at
every corner.  The I/Q pair is not built yet.
What is still open is listed in `signoff/pending` and under Open items below.

## Getting started

Two commands do everything, from a clone:

| command | what it does |
|---|---|
| `make detect` | builds the sequencer for the cosimulation and the drawn core, then runs the detection bench at tt: the hit and quiet cycles, their margins, and the verdict of the three typical rows |
| `make test` | installs pytest if it is missing and runs the project's own tests (sequencer, detection harness, measurement scripts) |

`make bench BENCH=vga_gain CORNER=ss_hot` runs one bench at one corner,
`make signoff` runs the sign-off of every configuration, and `make layout`,
`make yield`, `make crossings`, `make model-records` and `make plots` do what
their sections above say.

The project needs ngspice 45 with its XSPICE code models and the Icarus
cosimulation library, Icarus Verilog 13, Magic and netgen, Yosys, OpenROAD
and KLayout with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with
pytest and numpy and a Python with the klayout module (`$PYTHON_EXE`), the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.  `signoff run`
simulates every bench at every corner and mismatch sample of a configuration
and holds each figure to the specification's locked limits.  Only its last
line SIGNOFF PASS means signed off.  SIGNOFF OPEN means that every miss is on
the pending list, and is not a sign-off.

## Blocks

Each block is one subcircuit in `spice/`, with the reason for every device
size beside the device.  `doc/blocks.rst` lists the ports.

| block | what it does |
|---|---|
| bias | gm-R replica loop on res_high_po for the VGA tails (replica, mirrors and tail diodes sized for a 2% sigma of the tail current), 10 uA mirrors for the core, vcm (0.485 vdd) and vcmi, start-up path |
| vga_stage1 | 4 pF coupling caps with 200 kohm to vcmi, few-kohm clamps of their inner plates to vcmi in dump alone, a blanking switch of about 100 ohm between the inner plates, series switches and tie, cascoded lvt pair, g2 switches the degeneration, g0 a load shunt |
| vga_stage2 | degenerated lvt pair, g1 switches a load shunt |
| gm_int | folded degenerated transconductor (100 uS), PMOS and NMOS currents steered together by saturated common-gate devices to the integration, hold or dump nodes, steering on-levels from replicas on triode devices that track the steering Vdsat, 2 pF integration caps reset to vcm, whose bottom plates sit on a node that a slow loop moves to hold the integration common mode at vcm |
| cmfb | senses the dump nodes' common mode and sets the PMOS sources |
| az_servo | 2 x 2 pF hold caps held at vcm in dump alone, correction transconductor gc (about 40 uS of corrp current per volt of hp - hn) summing at X, hold common-mode loop during az on a small tail, with the full tail added while full_tail is high |
| strongarm | dual-pair StrongARM (signal pair against threshold pair, one tail), threshold inputs held on 2 pF MIMs through 10 kohm like the integration nodes, SR latch that holds det until the next strobe |
| sequencer | `rtl/sequencer.sv`, reset synchroniser, 90-clock period from a prescaler, tx and blank, 32 windows, strobe, 64 clocks of dump and az, dump alone and the start-up auto-zero after reset |

The VGA keeps its DC current in fixed loads and lowers the gain with shunts
that carry no DC, so the output common mode does not move with the code.  The
gain code k = 4 g2 + 2 g1 + g0 gives 6 + 24k/7 dB.  During az the first
pair's gates leave the coupling caps and are tied to vcmi, so a reflection
arriving just before the tie opens is not stored on the caps.

Auto-zero is a current memory.  During az the VGA input is tied, the gate is
closed and the transconductor's output current is steered into the hold caps.
The hold voltage drives gc, whose output cancels the offset current at the
steering node X, and the loop settles to zero net current with a time
constant of about 25 ns.  When az ends the hold caps float and gc keeps
cancelling the stored current for the next 32 windows.  The transconductor's
input still carries the untrimmed VGA offset, which its 400 mV linear range
covers.

## Verification

| what | where |
|---|---|
| specification rows, corners and mismatch | `signoff/regal_echo.toml` with the locked limits in `signoff/regal_echo.limits.toml`, and the cells and benches in `signoff/common/channel.toml` |
| crossed corners that once broke a row | `signoff/crossings.toml` |
| drawn core | `signoff/int_core.toml` with the locked kind, kit and corners in `signoff/int_core.limits.toml` |
| open items | `signoff/pending`, printed by CI |
| planted faults | `tests/faults/`: the g0 shunt gate driven in phase (caught by vga_step), the series switches left closed during tie (caught by tie_release_stored), the stage 1 degeneration switch driven from the inverted g2 (caught by model_hits, through the model's parameters), the bias loop's start-up device left off (caught by startup), vcm and vcmfb swapped in the core's wiring (caught by LVS of int_core), the strobe one clock early and range and gain loaded through the whole of az in the sequencer (both caught by sequencer_bench) |
| project tests | `tests/`: the sequencer's self-checking bench in Icarus (the power-up schedule, rng 0 to 3, 22, 23, 89, 90 and 127, a step from 80 to 10, gain and range requests in and around az, reset), its schedule against an independent model, the reset test and the flow's report reading, the detection harness and its breakpoints for the detect, gain change and power-up decks, the model bench's fits and the model records' spreads, the settling and window script of the startup bench, `benches/op_check.py` (transient fallback and cap-held levels), `benches/loop_break.py` on a loop with a known answer, `benches/figures.py`, `benches/noise_shares.py` and the windows curve of `tools/plots.py` |
| design review | `doc/design_review.rst` |
| design failures | `doc/failures.rst` |

The project adds these rows of its own:

| row | bench | limit | why |
|---|---|---|---|
| tie_release_stored | tie_release | at most 0.1 mV at the VGA input | an 8 mV x 1 ns echo that ends 1 ns before the tie opens must not stay on the coupling caps |
| vga_gain7_mismatch | vga_gain7 | within 0.5 dB at 3 sigma, 30 samples at tt and ss_hot | the gain term of the detection margin budget, as the deviation from the same corner's gain without mismatch |
| comparator_offset | comparator | within 5 mV at 3 sigma, 30 samples at tt and ss_hot | the comparator term of the margin budget, at the 143 mV threshold |
| comparator_kickback | comparator | at most 2 mV | the kickback term of the margin budget |
| gain_change_quiet, gain_change_hit, gain_change_held | gain_change, tt and ss_hot | no false alarm in the code 6 cycle in which the request moves to code 7, a hit in the next cycle, and g still through that cycle | a gain change waits for the next auto-zero |
| model_hits, model_quiet | model | 50 of 50 echo cycles detected, none of 50 quiet cycles | the model's detections over its 100 cycles at each corner's own parameters |
| gmr_gain_margin | gmr_loop | at least 6 dB, and the bench fails if the loop gain reaches 0 dB | the gm-R bias loop is a positive loop under unity gain |
| icm_phase_margin | icm_loop | at least 50 degrees | the integration common-mode loop, opened at icm |
| vcmi_impedance_peaking, vcmi_step_overshoot, vcmi_step_settle | vcmi_out | at most 6 dB over the 1 kHz value, at most 50% and at most 1 us to 5% for a 2 uA load step | the vcmi followers are no feedback amplifier, so vcmi is judged closed loop |
| powerup_quiet, powerup_hit, powerup_hold_cm | powerup | no false alarm in the first cycle, a hit in the second, hold common mode within 50 mV of vcm as the start-up auto-zero ends | the channel from a 10 us supply ramp and the reset release |
| blanking_shift | blanking, tt and ss_hot | at most 5 mV | a 100 mV x 1 ns leakage pulse at the end of every tx clock, either polarity, against the same hit and quiet cycles without it |
| core_linearity | core_windows, int_core configuration | at most 10% | the specification's 32-window linearity on the drawn core alone |

The headroom bench has no row.  It wires the schematic leaves as int_core
does, because the extracted core renumbers its devices, and prints Vds - Vdsat
of the top sources, steering devices and sinks at a full integrated swing.

Every loop bench fails unless its measures exist and its loop has the sign
that it names.  The gm-R loop is positive with its gain peaking near -8 dB,
so it is judged by its gain margin.  Every deck bench fails when its
operating point needed ngspice's transient fallback
(`benches/op_check.py`), and the noise bench also holds each cap-held node to
50 mV of the schematic's level when the core is extracted.

## Open items

`signoff/pending` lists what is not met or not built, each with its reason,
and CI prints it.  The I/Q pair of the specification is not built yet.  The
other entries are findings of the design review left to later work and
budgets of the plan; none is a locked row.
