Design review
=============

The plan was reviewed before any transistor was drawn, by readers who saw only
the specification and the plan.  Each finding below was worked by hand as a
concrete case.  A later reading of the plan added the cases S1 and S2.  The
first transistor cut was then measured beyond its own benches (another
mismatch draw, the crossed corners, the whole chain's noise) and its plan for
the drawn core was read again, which gave F1 to F8.  The last column says
which run covers a finding today and which run is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The steering node X moves between the dump, gate and hold voltages, and
       for 3 ns the integration node sees an uncascoded load.  With about
       20 fF at X the caps lose about 1.7% per window, so the 32-window output
       comes out about 22% low, and the same conductance leaves a servo
       residual of (g_o/gc) x 3.16 mV.
     - fatal
     - Common-gate steering of both the PMOS and the NMOS current of each
       side, saturated, with X as common source, so X stays put in all three
       states.  Cascoded outputs, loss per window at most 0.25%.
     - windows bench at every corner on the extracted core, with its droop
       case.
   * - R2
     - Series-switched loads move a stage's output CM with the code.  At code
       2 stage 2 falls into triode and the gain rows fail.
     - fatal
     - Fixed loads carry the DC current and the gain is lowered by switched
       shunts that carry none.  Output CM within 50 mV across codes, every
       device at least 50 mV out of triode.
     - vga_gain at every corner, printing the worst Vds - Vdsat and the
       output CM per code.
   * - R3
     - With a fixed tail current gm falls about 16% from cold to hot and the
       gain moves by more than 1 dB.  The coupling divider was also missing
       from the gain budget.
     - serious
     - VGA tails from a gm-R replica loop with a start-up path.  Coupling caps
       at least ten times the input capacitance, divider counted in the gain.
     - vga_gain at every corner, startup from a supply ramp.
   * - R4
     - Two stage poles at 320 MHz at typical fall to about 175 MHz at ss_hot,
       because res_high_po is about 18% high there.
     - serious
     - Each stage's pole at least 320 MHz at ss_hot with wire loads.
     - vga_bw at every corner, out32 of detect at ss_hot.
   * - R5
     - With the locked sample counts the CPU time of one sign-off run came to
       270 to 330 minutes, far past the 30-minute aim.
     - serious
     - Per-run budgets for every bench, one transient for the hit and quiet
       cycles, the sequencer clock inside its Verilog wrapper.
     - CPU time per bench measured at tt and listed in the README.
   * - R6
     - rng above 89 never opens a gate, so the cycle stalls, and a decrease of
       rng at a cycle boundary puts a gate inside dump and az.
     - serious
     - rng clamped to 0..89 and registered at az entry, gate never during
       dump or az, first gate at least 22 clocks after az.
     - the sequencer's own test (rng 0, 22, 23, 89, 90, 127 and a step from
       80 to 10).  The bench around the model comes later.
   * - R7
     - A gain change just after auto-zero leaves the correction of the old
       gain, about 1 mV at the input for a step from code 6 to 7.
     - serious
     - The sequencer takes gain in at az entry only, so every change gets a
       full auto-zero.
     - the sequencer's own test.  The mid-cycle code change on transistors
       comes later.
   * - R8
     - A threshold fixed at 200 mV assumes a typical output of 400 mV.
     - minor
     - The threshold is set once to half the measured typical output.
     - detect at tt, row threshold_half.
   * - S1
     - A reflection arriving as az ends (tx leakage at rng = 22) charges the
       coupling caps through the closed tie, and the stored 5 mV decays over
       about 1 us into the next gates.  At ss_hot that costs about 75 mV of a
       280 mV output.
     - serious
     - During az, series switches disconnect the first pair's gates from the
       coupling caps and only the gates are tied to vcmi.  The 200 kohm
       resistors stay on the capacitor side.
     - tie_release bench at every corner (the project's own row
       tie_release_stored, at most 0.1 mV left at the VGA input), with a
       planted fault that closes the series switches during tie.  With the
       plan's tie the bench leaves 0.45 mV at tt.
   * - S2
     - The offset bench held the correction with no gate activity, so charge
       that the gate edges couple to the hold caps never reached the figure.
       3 fC per window would give a 1.2 mV last-window offset.
     - serious
     - The offset bench runs all 32 gates without echo and refers the last
       window's step to the input.
     - offset at every corner, 30 mismatch samples, each run with a
       start-up auto-zero and then all 32 gates of a cycle.
   * - F1
     - The VGA gain at code 7 spread from 28.8 to 31.8 dB over 8 mismatch
       samples at tt.  The gm-R replica was one 2.4/0.25 um unit against its
       four mirror units, with only 58 mV across the loop resistor, so every
       VGA tail moved by 14 to 27% at 1 sigma.
     - serious
     - One sigma budget of about 2% for the tail current, shared by the
       replica, the loop's output mirrors and both stages' tail diodes.  The
       replica grew in area at the same current density, K is 8 and RB holds
       80 mV.
     - vga_gain7 with 30 samples at tt and ss_hot, row vga_gain7_mismatch
       (the project's own, 0.5 dB at 3 sigma).
   * - F2
     - In another draw of 20 samples at ss_hot three missed the echo, one at
       166 mV against the 167 mV threshold and two at 177 mV held low by 10 to
       20 mV of comparator offset and 6.5 mV of kickback.  The printed hit
       margin counted neither.
     - serious
     - A 3-sigma margin budget at the slow corners: gain 0.5 dB, residual
       offset 0.25 mV, comparator offset 5 mV, kickback 2 mV.  The comparator
       bench measures offset with samples and kickback, each with a row of
       the project's own.  Both rows are met now, the kickback with
       eighth-size dummies on the comparator's pairs.  The threshold caps
       return to a copy of the integrator's common-mode node, so both pairs
       fall alike at the strobe.  detect still does not print margins after
       the sample's own comparator offset.
     - comparator with 30 samples at tt and ss_hot (rows comparator_offset
       and comparator_kickback), ``make yield`` (detect with 30 samples of
       another draw at ss_hot and ss_cold, recorded in the README).
   * - F3
     - At slow transistors with low passives (1.62 V, 85 C) vga_step was
       0.551 dB, with the bias loop PMOS 54 mV above Vdsat and the g2 switch
       at 8.1 ohm.  At fast transistors with high passives it was 0.527 dB.
     - serious
     - Bias devices at least 100 mV above Vdsat at every crossing (257 mV at
       worst now), the g2 switch twice as wide and the stage 1 degeneration
       re-centred.
     - ``make crossings``, and the crossings configuration in CI with
       vga_step and vga_gain at both crossings.
   * - F4
     - At the same slow crossing the residual offset was 1.017 mV 3-sigma.
       corrp and corrn sat 177 mV below vdd because the vcp replica hung on a
       poly resistor, so the top sources were at or in triode.
     - serious
     - The replica sources sit on triode devices gated by the replica's own
       gate, so the drop tracks the steering Vdsat.  Steering devices twice
       as wide, 4 pF on vcp, vcm at 0.485 vdd.
     - offset with 30 samples at that crossing in the crossings
       configuration (row residual_offset_crossed), windows at every corner,
       the headroom bench printing Vds - Vdsat of the top sources, steering
       devices and sinks.
   * - F5
     - The noise bench covered the VGA only.  With the transconductor, gc and
       the CMFB sources the input noise was 5.26, 7.38 and 5.59 nV/rtHz at
       tt, ss_hot and ff_hot, and at ss_hot the NMOS half of the stage 1
       series switch was off.
     - serious
     - The noise bench takes the whole chain during a window, with chokes
       that give the cap-held nodes their DC level, and prints each block's
       share.  The PMOS halves of the series switches are sized to carry the
       signal alone.
     - noise at every corner (row input_noise, stretch row printed).
   * - F6
     - The gm-R bias loop, the integration common-mode loop and the vcmi
       follower had no stability run.
     - serious
     - A loop-gain bench for each.
     - gmr_loop, icm_loop and vcmi_loop at every corner, rows of the
       project's own at 50 degrees.
   * - F7
     - With int_core a schematic over three leaves, the wiring between the
       leaves stayed ideal and equal, and the leaves were never placed
       together for DRC and LVS.
     - serious
     - int_core is drawn as one cell that places and wires the three leaves,
       and the channel's benches simulate it extracted.
     - the int_core configuration (DRC in both decks, LVS, extraction, row
       core_linearity, a planted wiring fault), and detect, windows, offset,
       noise and supply on the extracted core.
   * - F8
     - The sign-off took 111 CPU-minutes, offset alone 43, and each crossing
       added as a corner would cost about 13 CPU-minutes more.
     - serious
     - Crossings run as a recorded make target, and only the crossings that
       broke a row stay in CI, in a configuration whose rows name their
       corners.  The offset bench takes 20 ns steps between gates.
     - CPU time per bench and of the whole CI run, recorded in the README.
