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

The figures below come from the sign-off in CI of revision 5d8a3ad (`signoff
run` on each configuration in `signoff/`, from a clean clone).  The corners
are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, res and cap high), ss_hot
(1.62 V, 85 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low).
A row with samples runs fixed-seed mismatch at its corners.  "Extracted" means
that int_core is the capacitance extraction of its layout, with the VGA, bias
and comparator as schematics with estimated wire loads.

| row | limit | worst figure | where | view | result |
|---|---|---|---|---|---|
| detect_typical_hit | hit = 1 | 1 | tt | extracted | met |
| detect_typical_quiet | false_alarm = 0 | 0 | tt | extracted | met |
| threshold_half | 0.45 to 0.55 | 0.500 | tt | extracted | met |
| detect_hit | hit = 1 | 1 in all 32 runs, smallest hit margin 46 mV | ss_hot, 4 corners x 8 samples | extracted | met |
| detect_quiet | false_alarm = 0 | 0 in all 32 runs, smallest quiet margin 75 mV | ff_hot, 4 corners x 8 samples | extracted | met |
| vga_step | at most 0.5 dB | 0.192 dB | ff_hot | schematic, extracted core as load | met |
| vga_gain | at most 2.5 dB | 1.010 dB | ff_hot | schematic, extracted core as load | met |
| vga_bandwidth | at least 200 MHz | 231.3 MHz | ss_hot | schematic with wire loads | met |
| windows_linearity | at most 10% | 4.09% | ss_hot | extracted | met |
| residual_offset | within 1 mV, 3-sigma | 0.79 mV | ss_cold, 30 samples | extracted | met |
| residual_offset_stretch | within 0.5 mV, 3-sigma | 0.79 mV | ss_cold, 30 samples | extracted | stretch, missed |
| input_noise | at most 8 nV/rtHz | 7.61 nV/rtHz | ss_hot | extracted, a .noise estimate of the whole chain with the gate open | met (see below) |
| input_noise_stretch | at most 4 nV/rtHz | 7.61 nV/rtHz | ss_hot (5.85 at best) | extracted | stretch, missed |
| supply_current | at most 6 mA | 2.58 mA | tt | extracted | met |
| cmfb_phase_margin | at least 50 deg | 60.7 deg | ff_hot | schematic leaves | met |
| servo_phase_margin | at least 50 deg | 83.6 deg | ff_hot | schematic leaves | met |
| startup | at most 5 us | 1.30 us | ff_hot | extracted | met |
| model_agreement, model_cycles | | | | | model not written yet (pending) |
| sequencer_bench, _checks, _reset, _routed, _setup, _hold, _derate | | | | | benches and flow not written yet (pending) |
| tie_release_stored (own) | at most 0.1 mV | 0.0099 mV | ff_hot | schematic, extracted core as load | met |
| vga_gain7_mismatch (own) | within 0.5 dB, 3-sigma | 0.42 dB | ss_hot, 30 samples | schematic, extracted core as load | met |
| comparator_offset (own) | within 5 mV, 3-sigma | 4.67 mV | tt, 30 samples | schematic | met |
| comparator_kickback (own) | at most 2 mV | 2.66 mV | ff_hot (1.65 at best) | schematic | missed (pending) |
| gmr_phase_margin (own) | at least 50 deg | 180 deg, loop gain under 0 dB | every corner | schematic | met |
| icm_phase_margin (own) | at least 50 deg | 94.8 deg | tt | schematic leaves | met |
| vcmi_phase_margin (own) | at least 50 deg | 180 deg, loop gain under 0 dB | every corner | schematic | met |
| core_linearity (own, int_core) | at most 10% | 3.05% | ss_hot | extracted, int_core alone | met |

The input_noise figures above are not those of the CI run.  In that run the
noise bench's choke on the common-mode sense node named the schematic's
xgm.csn, which the extracted core calls xgm_csn, so the node floated and the
bench gave 5.22 to 6.40 nV/rtHz.  With both names choked, `signoff sim
signoff/regal_echo.toml noise` on revision 9fbeb4a plus that fix gives 6.55,
5.85, 7.61 and 7.52 nV/rtHz at tt, ss_cold, ss_hot and ff_hot, with the drawn
core 61 to 75% of the noise power.  The noise column of the crossings table
comes from the same fixed bench.

The CI run took 23.0 minutes of wall time and 169 CPU-minutes on 8 cores
(`.ci/run` from a clean clone with an empty HOME): the three sign-offs, both
builds and 38 passed tests.  It ended in SIGNOFF PASS for int_core and
crossings and SIGNOFF OPEN for regal_echo, whose open rows are all in
`signoff/pending`.

The detection bench at tt gives an output of 286 mV after 32 windows with the
drawn core, and the threshold is set once to 143 mV, half of that output.  The
threshold is centred on vcm, the integrator's common mode, because the
comparator's signal and threshold pairs share one tail.  The datasheet plots
are in `doc/img`, made by `make plots` (`tools/plots.py`) from the run folders
of a sign-off: the gain per code at the four corners and the detection
waveform at tt.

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
| ports | labelled on metal in the top cell of each of the four cells |

`signoff run signoff/int_core.toml` (kind analog) checks DRC in the KLayout
deck and Magic's full rules, LVS with netgen and a capacitance-only
extraction, and holds the project's own row core_linearity (the 32-window
output of int_core alone within 10% of 32 steps) at the four corners. In CI of
revision 5d8a3ad it ended in SIGNOFF PASS, with core_linearity at 3.05% at
ss_hot (2.20% at best), and the planted layout fault (vcm and vcmfb swapped
where cmfb meets gm_int) was caught by LVS.

| cell | area | wiring capacitance |
|---|---|---|
| int_core | 78,546 um2 | 2,850 fF |
| gm_int | 39,601 um2 | 1,977 fF |
| az_servo | 10,671 um2 | 493 fF |
| cmfb | 3,478 um2 | 156 fF |

The drawn wiring costs about 9% of the step per window against the
schematic: Magic adds 87 fF between the plates of every 31.5 um MIM, each X
node carries about 70 fF of wiring, and intp and intn about 130 fF.  The
control buffers and delay stages are sized for their drawn loads, which
brought the extracted step at ss_cold from 78% to 91% of the schematic's.

![drawn integrator core](doc/img/int_core.png)

## Mismatch yield

`make yield` runs detect with 30 samples of another draw (seed 7) at ss_hot
and ss_cold, on the extracted core.  The run of revision 5d8a3ad gave:

| corner | samples | hits | false alarms | out32 | smallest hit margin | smallest quiet margin |
|---|---|---|---|---|---|---|
| ss_hot | 30 | 29 | 0 | 169 to 267 mV | 25.9 mV, a miss | 109.8 mV |
| ss_cold | 30 | 30 | 0 | 201 to 281 mV | 58.1 mV | 109.9 mV |

The miss at ss_hot (sample 70010) reached 169 mV against the 143 mV
threshold and did not fire, so that sample's comparator needed more than
26 mV of overdrive.  Six of the 30 ss_hot samples came within 50 mV of the
threshold.  The run took 26.9 minutes of wall time and 103 CPU-minutes, four
jobs at a time beside the crossings run.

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

| crossing | detect hit, quiet | out32 | vga_step | vga_gain | bandwidth | linearity | noise | startup | kickback |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 1, 0 | 364 mV | 0.24 dB | 0.64 dB | 370 MHz | 3.25% | 5.83 nV/rtHz | 1.26 us | 2.33 mV (missed) |
| ff_lowv | 1, 0 | 290 mV | 0.17 dB | 1.31 dB | 336 MHz | 5.63% | 7.48 nV/rtHz | 1.25 us | 2.39 mV (missed) |
| ss_lowrc | 1, 0 | 292 mV | 0.44 dB | 1.51 dB | 308 MHz | 4.87% | 7.19 nV/rtHz | 1.18 us | 2.55 mV (missed) |
| ff_highrc | 1, 0 | 217 mV | 0.37 dB | 0.38 dB | 262 MHz | 3.26% | 8.37 nV/rtHz (missed) | 1.43 us | 1.92 mV |
| ss_highv | 1, 0 | 272 mV | 0.19 dB | 0.52 dB | 252 MHz | 2.79% | 5.89 nV/rtHz | 1.25 us | 2.04 mV (missed) |
| sf_hot | 1, 0 | 253 mV | 0.07 dB | 0.72 dB | 283 MHz | 4.21% | 7.59 nV/rtHz | 1.20 us | 1.91 mV |
| fs_hot | 1, 0 | 244 mV | 0.15 dB | 0.79 dB | 265 MHz | 5.68% | 7.37 nV/rtHz | 1.33 us | 2.15 mV (missed) |

Every crossing meets the specification's rows but one: the input noise at ff_highrc is 8.37 nV/rtHz against 8.  The phase margins are at least
59.5 degrees (cmfb), 83.5 (servo) and 94.0 (icm), supply current at most
3.3 mA and the stored tie charge at most 0.011 mV.  The comparator's own
kickback row misses at five crossings, as it does at tt and ff_hot.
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

Measured as user plus system time of `signoff sim signoff/regal_echo.toml
BENCH --corner tt --samples 0` on revision f274c88, one run a bench, four at a
time on 8 cores, with int_core extracted where the bench uses it.

| bench | CPU at tt | budget per run | runs in a sign-off |
|---|---|---|---|
| detect | 168 s | 90 s | 33 |
| offset | 46 s | 30 s | 120, and 30 in the crossings |
| windows | 107 s | 60 s | 4, and 1 in the crossings |
| vga_gain | 27 s | 30 s | 4, and 2 in the crossings |
| vga_gain7 | 15 s | 30 s | 60 |
| comparator | 12 s | 15 s | 60 |
| startup | 25 s | 60 s | 4 |
| tie_release | 24 s | 30 s | 4 |
| supply | 19 s | 60 s | 1 |
| noise | 10 s | 10 s | 4 |
| vga_bw | 10 s | 10 s | 4 |
| servo_loop | 7 s | 10 s | 4 |
| icm_loop | 4 s | 10 s | 4 |
| cmfb_loop | 4 s | 10 s | 4 |
| headroom | 4 s | 10 s | no row |
| vcmi_loop | 3 s | 10 s | 4 |
| gmr_loop | 3 s | 10 s | 4 |

detect, offset and windows are over their budgets since the core is extracted:
its flat netlist has 246 devices and 677 capacitors. The whole CI run is given
under Results.

## Status

Every block is made of the PDK's devices, the sequencer runs in the loop of
the detection bench, and the integrator core is drawn, signed off and
simulated extracted in the channel's benches.  The rows of the specification
that the channel can measure today are met at the four corners with their
samples.  The comparator's kickback row, the real-number model, the
sequencer's own benches and flow, and the plan's budgets that are not met yet
are listed in `signoff/pending`, each with its reason.

## Getting started

Two commands do everything, from a clone:

| command | what it does |
|---|---|
| `make detect` | builds the sequencer for the cosimulation and the drawn core, then runs the detection bench at tt: the hit and quiet cycles, their margins, and the verdict of the three typical rows |
| `make test` | installs pytest if it is missing and runs the project's own tests (sequencer, detection harness, measurement scripts) |

`make bench BENCH=vga_gain CORNER=ss_hot` runs one bench at one corner,
`make signoff` runs the sign-off of every configuration, and `make layout`,
`make yield`, `make crossings` and `make plots` do what their sections above
say.

The project needs ngspice 45 with its XSPICE code models and the Icarus
cosimulation library, Icarus Verilog 13, Magic and netgen, Python 3 with
pytest and a Python with the klayout module (`$PYTHON_EXE`), the SKY130 PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.  `signoff run`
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
| vga_stage1 | 4 pF coupling caps with 200 kohm to vcmi, series switches and tie, cascoded lvt pair, g2 switches the degeneration, g0 a load shunt |
| vga_stage2 | degenerated lvt pair, g1 switches a load shunt |
| gm_int | folded degenerated transconductor (100 uS), PMOS and NMOS currents steered together by saturated common-gate devices to the integration, hold or dump nodes, steering on-levels from replicas on triode devices that track the steering Vdsat, 2 pF integration caps reset to vcm, whose bottom plates sit on a node that a slow loop moves to hold the integration common mode at vcm |
| cmfb | senses the dump nodes' common mode and sets the PMOS sources |
| az_servo | 2 x 2 pF hold caps, correction transconductor gc of 80 uS summing at X, hold common-mode loop during az |
| strongarm | dual-pair StrongARM (signal pair against threshold pair, one tail), threshold inputs held on 2 pF MIMs through 10 kohm like the integration nodes, SR latch that holds det until the next strobe |
| sequencer | `rtl/sequencer.sv`, 90-clock period from a prescaler, 32 windows, strobe, 64 clocks of dump and az, start-up auto-zero |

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
| planted faults | `tests/faults/`: the g0 shunt gate driven in phase (caught by vga_step), the series switches left closed during tie (caught by tie_release_stored), and vcm and vcmfb swapped in the core's wiring (caught by LVS of int_core) |
| project tests | `tests/`: the sequencer's self-checking bench in Icarus (rng 0, 22, 23, 89, 90, 127, a step from 80 to 10, gain requests in mid-cycle, reset), the detection harness, the settling script of the startup bench, `benches/figures.py` (worst step, gain, margin and loss of vga_gain and windows), `benches/noise_shares.py` (each block's share of the noise) and `benches/loop_break.py` (opens a loop inside a cell for the loop benches) |
| design review | `doc/design_review.rst` |
| design failures | `doc/failures.rst` |

The project adds these rows of its own:

| row | bench | limit | why |
|---|---|---|---|
| tie_release_stored | tie_release | at most 0.1 mV at the VGA input | an 8 mV x 1 ns echo that ends 1 ns before the tie opens must not stay on the coupling caps |
| vga_gain7_mismatch | vga_gain7 | within 0.5 dB at 3 sigma, 30 samples at tt and ss_hot | the gain term of the detection margin budget, as the deviation from the same corner's gain without mismatch |
| comparator_offset | comparator | within 5 mV at 3 sigma, 30 samples at tt and ss_hot | the comparator term of the margin budget, at the 143 mV threshold |
| comparator_kickback | comparator | at most 2 mV | the kickback term of the margin budget (open) |
| gmr_phase_margin, icm_phase_margin, vcmi_phase_margin | gmr_loop, icm_loop, vcmi_loop | at least 50 degrees | the gm-R bias loop, the integration common-mode loop and the vcmi followers |
| core_linearity | core_windows, int_core configuration | at most 10% | the specification's 32-window linearity on the drawn core alone |

The headroom bench has no row.  It wires the schematic leaves as int_core
does, because the extracted core renumbers its devices, and prints Vds - Vdsat
of the top sources, steering devices and sinks at a full integrated swing.

The gm-R loop is a positive loop whose gain peaks at -7.5 to -8 dB, so it
never crosses 0 dB and its bench prints 180 degrees.  The vcmi bench breaks
the followers at their gates, which only captures the loop through their
gate-source capacitance.

## Not built yet

The real-number model, the sequencer's bench around the model, its reset test
as a sign-off bench and its flow script are still to come, with their faults.
detect prints its margins against the threshold only, not after the sample's
own comparator offset.  `signoff/pending` lists each of these and every row
and budget that is not met.
