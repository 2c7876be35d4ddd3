Design review
=============

The plan was reviewed against the specification before design work. The table keeps each fault that was shown with a failing case, its fix and the test or run that covers it. Cases C1 to C3 come from a second reading of the plan and the specification, in which nothing was simulated. C4 is a change of the plan found while sizing the trim DAC.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - AZ fell on the edge that fired LATCH, so the preamp had a gain of 1 to 12 when the latch decided and a 7 mV latch offset survived the search.
     - high
     - AZ in cycles 6 to 9, LATCH in cycle 12, inputs move when AZ falls.
     - tests/cal_tb.sv and the logic testbench assert the gap of two cycles, and the planted fault tests/faults/latch_on_az_edge.patch fails the logic testbench. dcsearch (16 seeds) and system drive AZ and LATCH through mira_lsup.
   * - DR2
     - A fixed half-LSB cell only relabels the codes, leaving a residual of (-1, 0] LSB.
     - high
     - TRIM_HALF is off during the search and on after the last decision.
     - tests/cal_tb.sv and the logic testbench (mira_cal around the model) sweep the error across one LSB in 0.1 LSB steps and require half an LSB at most. dcsearch and system print the final DC error.
   * - DR3
     - The trim reach above the nominal code was about 16 mV at slow_cold because of the body effect, the compression of VGS and the high cold gm/ID.
     - high
     - Replaced by C4, which makes the step linear and centred on code 32.
     - trim at every corner, with the LSB at codes 0 and 63.
   * - DR4
     - The worst conversion draws 0.63 to 0.69 pC, and with a follower time constant above 100 ns the droop piled up to 0.7 mV at slow_hot.
     - high
     - Main follower of 1.6 mA at gm/ID near 20, codes 510 to 513 repeated in the kick pattern.
     - kick at every corner prints the charge per conversion.
   * - DR5
     - The reference level of the accuracy figures was not defined, so ready_error could include the load shift.
     - medium
     - Every accuracy figure is read against the quiet CDAC-idle level before the first conversion.
     - tests/test_measure.py (1 mV standing shift with 0.2 mV dips), system.
   * - DR6
     - Closing the sampling switches before the bottom plates return draws up to 1.07 pC.
     - medium
     - The bench CDAC returns the bottom plates while the top plates float.
     - kick prints the sampling-phase charge.
   * - DR7
     - Trim DNL was missing from the DC error budget.
     - medium
     - Unit cells of 20 um2 each, separate instances.
     - dcsearch over 16 seeds.
   * - DR8
     - The first bit window has no kick, so an MSB figure read there compares two numbers near zero.
     - low
     - The MSB window is the second window of the first conversion.
     - measure.settling.msb_error and its tests, and the model testbench.
   * - DR9
     - One inverter a CDAC unit multiplies the CPU time by five.
     - low
     - One lv inverter a binary group.
     - CPU time of system, 5 minutes at typical.
   * - C1
     - The deviation rows have only an upper limit, so a signed droop of -3 mV passed.
     - high
     - deviation_mv is the largest absolute deviation, ready_error_mv and msb_error_pct are absolute.
     - tests/test_measure.py with known negative errors.
   * - C2
     - Decision noise of the single latch decision per step is missing from the DC error.
     - medium
     - Estimated from .noise with R5 below.
     - comp_noise at every corner.
   * - C3
     - No run combined AVDD 3.6 V with DVDD 1.08 V, the hardest case for mira_lsup.
     - medium
     - mira_lsup sized for slow, -40 C, 3.6 V and 1.08 V.
     - row comparator_supply_crossings runs comp at AVDD 3.0 and 3.6 V with DVDD 1.08 and 1.32 V at every corner.
   * - C4
     - With a plain current DAC in a follower near weak inversion, a reach of 22 mV at slow_cold and an LSB below 1.3 mV at slow_hot cannot both hold: the LSB at code 0 reached about 2 mV by hand calculation.
     - high
     - The trim current flows through a 650 ohm trim resistor between the replica source and VFB, with a mid-scale source of 32 LSB into VFB. It was reviewed with the first landing, below.
     - trim at every corner.

Review of the first landing
---------------------------

The first landing (schematic, four corners, 16 seeds at typical) and the trim-resistor change C4 were read again as a designer reads them: netlists, the saved waveforms of the system testbench at every corner, the sign-off configuration and the pending list. Each finding below came with a failing case.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim cell whose mirror turned off returned about 12 fC to the sinks' gate line vgn, which settles in about 0.45 us. VREFP was still moving at LATCH (slow_cold step 1 read 13.05 mV against about 13.5 mV settled), and the old dcsearch started each decision from a fresh operating point, so it could not see this.
     - high
     - Each trim cell steers its current between VFB and AVDD with two lv switches under their own cascodes, so its mirror stays on and never dumps charge on vgn. The seven code complements come from lv inverters inside mira_core.
     - dcsearch is one transient of the whole search under mira_cal and prints settle_at_latch_mv at every corner (row settle_at_latch, at most 0.05 mV). search48 balances near code 48 at slow_cold and slow_hot (rows dc_error_code48 and settle_at_latch_code48).
   * - R2
     - The trim unit's current sigma was 1.05 to 1.27% at 20 um2, so the 3-sigma DNL at the 31 to 32 carry reached 0.25 to 0.30 LSB.
     - low
     - The unit mirror is 3 um by 15 um (45 um2), about 0.8% sigma and 0.19 LSB of 3-sigma DNL at the carry, at the sinks' current density.
     - dcsearch over 16 seeds at typical, slow_cold and fast_hot.
   * - R3
     - The loop and trim testbenches stopped with "timestep too small" at slow_cold, and the loop run used up its time limit.
     - high
     - rshunt=1e12 in both decks, ngspice's fallback to a transient operating point turned off, and an explicit check of the operating point that fails the run. The circuit is unchanged.
     - loop and trim at every corner, 12 to 36 s a run.
   * - R4
     - VREF_IN jumped by 10 to 19 mV at each AZ edge, kicked by the comparator's input switches into the 10 kohm reference source.
     - medium
     - A 20 kohm and 2 pF filter at the comparator's reference input and half-size dummies on its reference-side switches.
     - system prints vref_in_kick_mv (0.179 mV at typical), comp at every corner and supply crossing.
   * - R5
     - The comparator's decision noise was missing from the DC error.
     - medium
     - Input-referred noise estimated from .noise of the preamp in its compare phase, 58.6 to 93.7 uV over the corners. The 3-sigma addition to the DC error bound, 0.25 to 0.40 mV, comes partly out of the budget's margin.
     - comp_noise at every corner, and doc/design_notes.rst.
