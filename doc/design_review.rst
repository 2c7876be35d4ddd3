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

Review of the drawn core, the model and the logic, and of the plan beyond the specification
-------------------------------------------------------------------------------------------

The landing that met every row of the specification with the core drawn and extracted was read again by blocks (analog blocks and testbenches, the drawn core and its extraction, the model and the logic), with short decks of their own run one corner at a time, and the plan for temperature-stable trim, background tracking, power-down, supply rejection and more drawn blocks was read against it. T1 to T8 concern the landing, T9 its documents as read later, and TA1 to TA5 the plan.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With the code frozen, the trimmed level moved with temperature: ss, trimmed at -40 C and read at 125 C gave +1.79 mV, and +3.72 mV with -10 mV at the OTA input. The mid-scale PMOS (25.6u/2u from vbp) and the NMOS unit cells drifted apart, 32 I_cell - I_mid from +0.15 to +2.35 uA, and the error before trim moved from -0.17 mV at slow_cold to +1.71 mV at slow_hot.
     - high
     - The mid-scale current is 32 unit mirrors (32 copies of the unit's mirror and cascode, drawn as unit cells in the trim array) mirrored once by a cascoded 1:1 PMOS mirror into VFB, so code 32 drops nothing across the trim resistor at any temperature. The step still grows by about 16% over the range, which is left to background tracking.
     - drift at every corner (row drift_code32, at most 0.5 mV); dcsearch reads the searched code again at the other end of the range (frozen_error rows, 16 seeds at slow_cold and fast_hot); offset10 with -10 mV at the OTA input at slow_cold and slow_hot.
   * - T2
     - model_agreement compared the model and the transistors 7.7 ns after the MSB switch, where the follower barely acts: halving gm moved the figure 4% and a model with almost no follower 8.5%.
     - medium
     - An own row compares the signed bit-window deviation over the whole kick pattern, model against transistors driven by the same recorded current.
     - model at every corner (row model_pattern_agreement), and a test of the measurement in which a model without the follower fails.
   * - T3
     - The own extraction wrote the eight main units as one instance with m=128, so the kit drew their dl and dw mismatch once: the follower pair's sigma was 3.67 mV against 2.72 mV as eight instances (240 seeds, follower pair alone).
     - medium
     - layout/extnetlist.py splits a merged device into as many instances as the schematic has with the same terminals and size.
     - tests/test_extnetlist.py, dcsearch over 16 seeds, `make mismatch` at typical and slow_cold on 45b6b39 (doc/design_notes.rst, "Mismatch over 100 seeds"); the design note on the extracted run time is corrected.
   * - T4
     - The flow row read setup and hold slack and routing violations, but not the slew, capacitance and fanout violations that the timing script prints.
     - low
     - benches/flow.py reads OpenSTA's counts of each at the slow and fast corners and fails on a missing or garbled count.
     - flow (rows flow_max_slew, flow_max_capacitance, flow_max_fanout, at most 0), tests/test_flow.py.
   * - T5
     - The off side of an lv trim switch rises to vcn less a threshold, 1.18 V at slow_hot at DC and 1.21 V across gate and drain during the supply ramp, not below 0.6 V as the netlist's comment said.
     - low
     - The comment is corrected, and the system testbench reads the voltage across every terminal pair of the core's lv devices over the whole run.
     - system at every corner (row lv_stress, at most 1.32 V held for 10 ns; lv_logic and lv_peak reported).
   * - T6
     - The drawn core's wiring added about +0.25 mV of systematic offset: the replica was sensed 8.2 um further down its Metal4 spine than the main output is taken (+0.36 mV), the AVSS strap under the sinks was fed from one end, the mid-scale PMOS's NWell sat 2.55 um from the replica's sink, and the trim array had no dummy rows above and below it.
     - low
     - Replica and main sensed at the same point, the strap fed from both ends, the PMOS moved away, dummy rows added.
     - `make wiring` (doc/wiring.toml, wire resistance extracted, outside CI): +0.419, +0.364, +0.382 and +0.595 mV before, +0.018, -0.049 and -0.052 mV after at typical, slow_cold and slow_hot; the after run at fast_hot did not converge (doc/design_notes.rst, "Core wiring and the error before trim"). DRC and LVS in signoff/core.toml.
   * - T7
     - The comparator and its bias branch (69 uA, 0.23 mW) stay on after READY.
     - low
     - The comparator is switched off when it has no decision to make, with the tracking logic that decides when that is.
     - Fixed. mira_cal drives COMP_ON, high through the search and after READY only while TRACK is high, and the comparator's enable opens its bias input and takes both diodes to their rails. comp testbench at every corner (row comparator_off_current, at most 0.1 uA, with the decision held), system power at typical with TRACK low (row power), and the logic testbench's TRACK cases.
   * - T8
     - Ground noise reaches VREFP: from AVSS with the loop closed and VREFN as the quiet ground, -48.7 dB at 10 kHz, -9.6 dB at 1 MHz and -5.3 to -5.7 dB near 3 MHz at every corner. The compensation capacitor on G and the comparator's 2 pF reference filter return to AVSS, the followers' bodies sit at AVSS, and the decap's gate-to-bulk capacitance couples the substrate onto VREFP above about 30 MHz. From AVDD the worst gain up to 1 GHz was -29.9 to -30.5 dB.
     - high
     - Every path from AVSS and AVDD to VREFP and VREF_IN cut at its cause, at most -30 dB from 1 kHz to 100 MHz.
     - Fixed. The compensation capacitor and the comparator's filter return to VREFN, the followers stand in isolated p-wells tied to their sources, the decap's quadrants in p-wells on VREFN in a deep n-well, and a 5 pF capacitor to VREFN holds the OTA's input, whose pair had moved VREF_IN. psr testbench at every corner (rows psr_avss_db and psr_avdd_db, at most -30 dB, with four mismatch seeds at slow_hot) and the planted fault tests/faults/comp_cap_on_avss.patch; the path left from AVDD, the followers' drain overlap onto G, is in doc/design_notes.rst ("Ground and supply paths to VREFP and VREF_IN").
   * - T9
     - The 19.05 us READY figure held for RST_N released 2 us into the supply ramp, and no document said so.
     - low
     - The READY rows name the release, and Calibration gives its 2.9 us limit.
     - Fixed. system testbench (row ready_time).
   * - TA1
     - Tracking that starts after the power-up search works off up to half a coarse LSB (+0.55 mV at slow_hot) during the first burst, and two steps on top of the 0.32 mV deviation gave 0.86 to 0.92 mV against the quiet level.
     - high
     - The power-up search goes on through the fine bits with the CDAC idle.
     - Fixed. After the coarse search and TRIM_HALF, five fine steps of 8 cycles search fine codes 32 to 63, so READY rises less than one fine step below VREF_IN, 170 cycles after reset. dcsearch and system (rows dc_error_calibrated, dc_error_mismatch and its corner rows, ready_time), the logic testbench, and the tracking burst (track_burst, row track_deviation).
   * - TA2
     - A follower current cut to 55% leaves a deviation near 0.58 mV and a time constant of 121 ns, longer than the 100 ns conversion.
     - high
     - Fine steps of at most 0.1 mV, and a large cut of the follower current only once a replica load cell cancels the standing droop.
     - not built yet; kick and the tracking burst at slow_hot.
   * - TA3
     - A fine trim that carries into the coarse cells steps VREFP by 0.07 to 0.47 mV at the 31 to 32 carry, and finer bits there make the DAC non-monotonic.
     - medium
     - A separate fine DAC of at least ±2.5 mV that never carries while converting, with saturation flagged on TRACK_LIMIT.
     - Fixed. The fine DAC has 96 codes of a sixteenth of the coarse step: six trim-unit segments and a divider of sixteen branches that splits one segment, so a code step only adds or removes a branch and the DAC is monotonic whatever the mismatch. Tracking moves only the fine code, which stops at 0 and 95 with TRACK_LIMIT high. core_trim in signoff/core.toml (fine step, largest and smallest step, reach both ways), the logic testbench at both ends, track_burst across a segment handover (rows track_deviation and track_step).
   * - TA4
     - Pulling the bias lines at power-down leaves G charged, so the main follower charges VREFP with no sink, to 1.35 V at fast_hot after 200 us and still rising. Cutting IBIAS alone left 155 uA flowing.
     - high
     - G and vgn pulled to AVSS together at the core on the PD edge.
     - not built yet; the power-down testbench (AVDD current, peak VREFP at fast_hot, wake time).
   * - TA5
     - A transistor burst long enough for two counted tracking steps needs about 6.4 us of conversions, twice the kick testbench, at four corners.
     - medium
     - The transistor burst steps the fine code directly at the worst instant, the counter is checked in the logic testbench, and the long record runs on the model.
     - Fixed. track_burst runs 20 conversions with four direct fine steps, the logic testbench the counter, hysteresis, ends and TRACK, and the track testbench 3,000 conversions on the model at three corners; CI time on a clean clone is in the README.
