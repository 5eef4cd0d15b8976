Design review
=============

The plan was reviewed before any transistor was drawn, by readers who saw only
the specification and the plan.  Each finding below was worked by hand as a
concrete case.  A later reading of the plan added the cases S1 and S2.  The
last column says which run covers a finding today and which run is still to
come.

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
     - windows bench at every corner (schematic now, extracted core later),
       with its droop case.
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
