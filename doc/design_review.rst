Design review
=============

The plan was reviewed before any transistor was drawn, by readers who saw only
the specification and the plan.  Each finding below was worked by hand as a
concrete case.  A later reading of the plan added the cases S1 and S2.  The
first transistor cut was then measured beyond its own benches (another
mismatch draw, the crossed corners, the whole chain's noise) and its plan for
the drawn core was read again, which gave F1 to F8.  The signed-off channel
was read once more, bench by bench, with the drawn core measured and the
noise and residual offset broken down by device, which gave C1 to C17, and
the plan for power-up and transmit blanking was read, which gave N1 to N8.
The conditions that a chip team sets at the channel's pins gave D1.
The last column says which run covers a finding today and which run is still
to come.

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
     - gmr_loop (gain margin), icm_loop and cmfb_loop (phase margin) and
       vcmi_out (closed loop, since C4) at every corner, rows of the
       project's own.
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
   * - C1
     - The noise bench choked the common-mode sense node under its schematic
       and its extracted name.  In the extracted core both are one node, so
       two inductors in parallel made the matrix singular and the operating
       point came from the transient fallback, with hp and hn near 0 V and gc
       off.  Every noise figure of the drawn core was wrong.
     - serious
     - One choke, on the name that the simulated netlist has.  The bench
       fails on a transient fallback and when a cap-held node is off its DC
       window.
     - noise at every corner (rows input_noise and input_noise_stretch) and
       at ff_highrc in ``make crossings``.
   * - C2
     - The startup row only checked that each node stopped moving, so a bias
       loop that never started (start-up device off, vcmi near 0 V) still read
       1.25 us.
     - serious
     - Each node's final value is held to a window around its operating
       point at the same corner.
     - startup at every corner, with the planted fault that leaves the
       start-up device off.
   * - C3
     - After reset az and dump were high together, so the CMFB railed and the
       start-up auto-zero stored its correction with the hold common mode
       0.7 V above vcm.  No bench ran the channel from power-up.
     - serious
     - The sequencer runs dump alone for 4 periods before the start-up
       auto-zero.
     - powerup at every corner (rows powerup_quiet, powerup_hit,
       powerup_hold_cm), seq_bench.
   * - C4
     - The vcmi followers' only feedback is their own Cgs, so the loop bench
       read a loop gain of -158 dB and 180 degrees by construction.
     - serious (the row could not fail)
     - The followers are judged closed loop: output impedance peaking and a
       load step.
     - vcmi_out at every corner (rows vcmi_impedance_peaking,
       vcmi_step_overshoot, vcmi_step_settle).
   * - C5
     - The icm loop bench left a second, positive loop through XRCM and vcm
       closed, and the amplifier's offset moved vcm by up to 17 mV over
       samples.
     - serious
     - A stiff vcm where XRCM and XCB meet it, and the loop opened at icm.
     - icm_loop is opened at icm, through which both paths pass (row
       icm_phase_margin); the stiff vcm and its spread over samples are
       later work on the references.
   * - C6
     - The threshold's common mode was typed into the bench while the
       integrator's follows vcm inside the IP.
     - serious
     - The IP centres the threshold on its own integration common mode.
     - later work on the references and the comparator bench.
   * - C7
     - Loop benches printed pm_deg = 180 when their measures failed, and the
       gm-R loop, positive and under unity gain, was judged by a phase margin.
     - serious
     - A loop bench fails unless its measures exist.  The gm-R loop is judged
       by its gain margin and fails if its gain reaches 0 dB.
     - gmr_loop (row gmr_gain_margin), icm_loop and cmfb_loop at every
       corner; a test of the loop-break script on a loop with a known answer.
   * - C8
     - The model's capture and VGA limit were fitted on the echo that the
       model is compared on.
     - serious
     - Fits from other stimuli, and a second comparison point.
     - later work on the model.
   * - C9
     - model_hits and model_quiet ran with no offset and no noise, so they
       could fail only for a gain fault.
     - serious
     - The model runs with its own .noise figure and the stretch residual
       offset.
     - later work on the model.
   * - C10
     - The asynchronous reset missed removal by 0.28 ns at ss_n40C_1v60 from
       the rising edge, and the SDC moved the hazard outside by launching
       rst_n from the falling edge.
     - serious
     - A two-flop reset synchroniser inside the sequencer; the SDC's falling
       edge launch is gone.
     - seq_flow (rows sequencer_setup and sequencer_hold), seq_reset.
   * - C11
     - The model could not serve a chip simulation safely (no threshold input,
       silent defaults, slow on a DC input).
     - medium
     - A threshold port, unknown controls give an unknown det, unknown
       parameter names fail.
     - later work on the model.
   * - C12
     - seq_bench never changed rng or gain inside az, so a sequencer that
       loads its inputs through the whole of az passed.
     - medium
     - Inputs change in the middle of az, in its last clock and in the clock
       after.
     - seq_bench, with the planted fault that loads the inputs through az.
   * - C13
     - The residual offset was 84% the mismatch current of the hold
       common-mode loop's 48 uA tail, left behind when az ends.
     - serious for the margin
     - Every az ends on a small hold-loop tail, and the full tail serves only
       the start-up auto-zero's first three periods.
     - offset with 30 samples at every corner (rows residual_offset and
       residual_offset_stretch).
   * - C14
     - The input noise is half VGA and half the core's current sources,
       against the stretch limit of 4 nV/rtHz.
     - medium
     - The levers of the plan's margin table, each costed.
     - later work on the noise.
   * - C15
     - corrp and corrn each run about 225 um in the drawn core and cost 5.6%
       of out32, and the pairs are not mirrored in their neighbours.
     - medium
     - The servo's X devices at the end facing gm_int, pairs on adjacent
       tracks with a shield.
     - later work on the core's wiring.
   * - C16
     - The documents: a specification row called a budget, no integration
       sections, a windows curve sampled after the strobe, benches on the old
       200 mV threshold.
     - medium
     - Benches on the 143 mV threshold, the windows curve read 1 ns after each
       gate closes, the power-up sequence and the new ports in the datasheet.
       The integration sections of the datasheet are later work.
     - reading.
   * - C17
     - Size reasons that hand calculation contradicts (the Gm pair's gm
       against 1/Rs, gc, the gm-R replica's current).
     - minor
     - Reasons corrected.
     - reading.
   * - N1
     - With dump alone before the start-up az, nothing drove hp and hn, which
       came out of the ramp near 0 V with gc off.
     - serious
     - The hold nodes are held at vcm through reset and dump alone.
     - powerup at every corner (row powerup_hold_cm).
   * - N2
     - A small hold-loop tail in normal cycles would never reach the
       one-cycle offset bench, whose start-up az ran on the full tail.
     - serious
     - The start-up az ends on the small tail for its last period, marked by
       the sequencer's full_tail output.
     - offset with 30 samples at every corner; the offset bench drives
       full_tail as the sequencer does.
   * - N3
     - With larger coupling resistors the inner plates settle for several
       us after the ramp, and a plate mismatch leaves a decaying differential
       that the az never sees.
     - serious
     - The inner plates are held at vcmi through reset and dump alone; the
       power-up bench's first cycle is quiet.
     - powerup at every corner (row powerup_quiet).
   * - N4
     - In the I/Q pair each integration node would feed four comparators and
       each threshold hold one.
     - serious
     - One shared threshold hold per side.
     - later work on the I/Q pair.
   * - N5
     - The next stage had no CPU budget.
     - serious
     - A CPU table for the next stage.
     - CPU per bench recorded in the README.
   * - N6
     - Clamps of the inner plates to vcmi for the tx clock would drain the
       leakage charge too slowly and move out32 three times more than no
       blanking.
     - fatal
     - One switch between the plates, closed for three clocks from tx, with
       the leakage ending inside the tx clock.
     - blanking at tt and ss_hot (row blanking_shift).
   * - N7
     - Clamps of 50 to 250 ohm to vcmi inject about 190 fC a plate, and their
       mismatch is 0.46 mV 3-sigma at the gate every period.
     - serious
     - The plate switch puts its charge into the common mode; the clamps to
       vcmi are a few kohm and act only in reset and dump alone; the offset
       bench drives blank.
     - offset with 30 samples at every corner.
   * - N8
     - rng 0 and 1 would put the gate inside the blank.
     - serious
     - rng is clamped to 3..89.
     - seq_bench checks that gate and blank never overlap.
   * - D1
     - rst_n released while ibias still rises leaves a wrong correction and
       false alarms; an echo late in the gate is integrated only in part.
     - serious
     - The datasheet states both conditions.
     - reading.
