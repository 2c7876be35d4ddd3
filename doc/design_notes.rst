Design notes
============

Each failure met during design, with its cause and fix. Figures are from the schematic.

Trim step compression
  A pure current DAC in the replica gave a step of about 2 mV at code 0 at slow_hot when sized for the cold reach, because the follower works near weak inversion. The trim current now flows through a 650 ohm trim resistor, and a mid-scale source feeds the same node. The trim testbench then gave a reach of 29.8 and 28.1 mV at typical and 29.4 and 27.9 mV at slow_cold, with steps from 0.89 to 0.95 mV (run outside CI on the schematic at slow_cold, development deck of the trim sweep over all 64 codes).

Cold operating points
  At slow_cold the operating point stalled on the floating sources of the switched-off trim cells. The trim, search, kick and system testbenches set rshunt to 1e12 ohm.

Loop bandwidth
  Without added capacitance on G the loop crossed at 12.6 MHz with 63 degrees. A 10 pF hv MOS capacitor on G sets the crossing near 3.6 MHz with 80 degrees at typical and 79 to 81 degrees at the other corners.

Comparator input switchover
  Moving the preamp inputs on the AZ edge that opens the storage switches left 0.1 mV of residual. A delayed AZ phase now drives the input switches.

Comparator reset level
  Resetting stage 2 and the latch inputs to the ib diode closed a loop that rang during auto-zero and left up to 1.3 mV of residual with mismatch. A separate 5 uA diode branch now sets the reset level.

Latch offset at fast_hot
  A strong latch tail regenerated within 1 ns, so the small cross-coupled devices' offset dominated. A weaker tail and larger devices fixed it, at a delay of 5.2 ns.

Bench CDAC sampling switch
  A 2 um switch could not track a 0.5 V input step, so codes 0 and 1023 took a wrong last decision. It is 4 um wide.

Charge integral
  With Gear integration the trapezoidal charge integral read 0.6% low at a 0.1 ns step. The kick and system testbenches use trapezoidal integration.

Icarus and d_cosim
  The vvp image is compiled without the ivlng module because the module needs a symbol of the ngspice shim, which ivlng.so supplies at run time. The input bridges have one threshold so that an analog clock edge is never two Verilog edges.

Failed operating point read as a level
  At slow_cold the trim testbench's operating point at code 0 failed, ngspice went on, and the reach read 999 mV. The testbench now quits with an error when a level lies outside 0.9 to 1.1 V, so the run fails instead.

Slow cold operating points in loop and trim
  With the steered trim cells the cold operating point converged, but each gmin step took long because the comparator's storage nodes and the off switches of the trim cells are held only by off devices. The loop testbench took 3 minutes at slow_cold (1,773 iterations in 46 s an operating point). rshunt=1e12 in the loop deck brought an operating point to 5 s. Both decks now turn off ngspice's fallback to a transient operating point (optran), check that VFB sits within 1 mV of VREF_IN, and quit with an error otherwise, so a failed operating point fails the run. Node sets were tried and only a full set of every node avoided gmin stepping, which would tie the deck to one corner.

VREF_IN kick at the auto-zero edges
  VREF_IN jumped by 10.6 mV at the rising and 21.2 mV at the falling AZ edge at typical (19.08 mV in system). The comparator's input switches work break-before-make, their late gate copies switch about 1.5 ns apart, and each edge moved about 1.5 fC through the bandgap's 10 kohm, where the OTA's input pair follows the node and leaves about 0.1 pF. mira_comp now reaches VREF_IN through a 20 kohm rppd onto 2 pF of cap_cmim, and its reference-side switches carry half-size dummies driven by the inputs of their gate inverters (az and azb), so the two charges meet within 0.4 ns. Dummies driven by the late copies were tried first, cut the net charge tenfold and still left a 1.5 ns dip of 0.75 mV. The system testbench at typical now gives vref_in_kick_mv = 0.179 (schematic), and its other figures did not move.

Comparator decision noise
  benches/comp_noise.sp holds the comparator in its compare phase with the latch in reset and integrates .noise at the latch inputs from 1 kHz to 1 GHz over the preamp gain. ngspice has no periodic noise analysis, so the figure is an estimate from .noise. The floating storage nodes get noiseless 10 Gohm resistors to the reset level, whose high-pass corner near 80 Hz lies below the band. Because noise is sampled at the end of auto-zero and again at LATCH, the decision sigma is taken as the square root of 2 times the input-referred figure. Flicker noise from 1 kHz is included although auto-zero removes most of it, so the estimate is pessimistic.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Preamp gain
       - comp_noise_uv
       - Decision sigma
       - Wrong last decision at 0.45 mV
       - 3 sigma
     * - typical
       - 102.3
       - 72.4 uV
       - 103 uV
       - 6.8e-6
       - 0.31 mV
     * - slow_cold
       - 145.8
       - 58.6 uV
       - 84 uV
       - 3.6e-8
       - 0.25 mV
     * - slow_hot
       - 92.9
       - 88.0 uV
       - 126 uV
       - 1.7e-4
       - 0.38 mV
     * - fast_hot
       - 65.7
       - 93.7 uV
       - 134 uV
       - 4.0e-4
       - 0.40 mV

  A wrong last decision leaves the code one step off, so the bound of the quantisation term grows from half an LSB by about 3 sigma, 0.25 to 0.40 mV over the corners (0.42 mV at ff, 125 C, 3.0 V). That is more than the 0.3 mV line for the comparator's residual and decision noise at slow_hot and fast_hot, and the excess of up to 0.12 mV comes out of the 0.2 mV margin of the DC error budget, which still closes at ±1.5 mV. Main contributors are the first input pair, the 20 kohm reference filter (about 10% of the total) and the input switches. No contribution is negative or NaN at any corner.

Crossings
  `make crossings` runs trim, loop, noise, comp and comp_noise once at four crossings of the specification's ranges from benches/crossings.toml, outside CI (schematic, 568 s). Every row was met.

  .. list-table::
     :header-rows: 1

     * - Crossing
       - Trim reach down and up
       - Phase margin
       - VREFP noise
       - Comparator decides ±0.3 mV
       - comp_noise_uv
     * - ff, 125 C, 3.0 V, 1.08 V, bcs
       - 31.59 and 29.50 mV
       - 81.76 deg
       - 0.0376 mV
       - yes
       - 97.2
     * - ff, -40 C, 3.6 V, 1.32 V, bcs
       - 27.23 and 25.71 mV
       - 80.06 deg
       - 0.0294 mV
       - yes
       - 63.6
     * - ss, -40 C, 3.0 V, 1.08 V, bcs
       - 26.44 and 24.95 mV
       - 80.16 deg
       - 0.0303 mV
       - yes
       - 67.2
     * - ff, 125 C, 3.6 V, 1.32 V, wcs
       - 36.35 and 34.14 mV
       - 81.42 deg
       - 0.0393 mV
       - yes
       - 81.3

Trim cells disturbing the sinks' gate line
  A trim cell whose foot switch opened turned its mirror off and returned about 12 fC to vgn, the gate line that the main and replica sinks share, and vgn took about 0.45 us to settle. VREFP was then 0.1 to 0.45 mV short of its settled value at LATCH, and the old dcsearch could not see it because it started each decision from a fresh operating point. Each trim cell now steers its current between VFB and AVDD through two lv switches under their own hv cascodes, so the mirror stays on and vgn sees no switching charge. dcsearch is now one transient of the whole search under mira_cal and prints settle_at_latch_mv, the largest difference between VREFP at a LATCH and the settled level of that step's trial code.

Trim unit mismatch
  At 20 um2 the unit's current sigma was 1.05 to 1.27%, which gave 0.25 to 0.30 LSB of 3-sigma DNL at the 31 to 32 carry. The unit mirror is now 3 um by 15 um, 45 um2 at the sinks' current density, for about 0.8% and 0.19 LSB.

Contacts in shared guard rings
  The follower and cascode rings of the drawn core share a segment, and each device drew its own contacts there, which gave 374 Cnt.b errors. The sink cascodes are now generated without top and bottom ring contacts.

Small gate contacts on metal1
  The unused gate contacts of the lv switches and inverters were too small on metal1 (142 M1.d errors). Each now carries a metal1 pad.

Core testbench operating point
  A bench amplifier with a gain of 1e5 that forced VFB failed its operating point at typical ("timestep too small"). The core's own testbench now drives G from a plain source through an rppd, sweeps it with dc, and reads VREFP where VFB meets VREF_IN, so a failed point gives no figure.

Extracted core run time
  Magic's extraction lists every finger of the followers and sinks and every dummy as a device, 695 in all, which made the kick testbench 1.8 times slower (6.6 against 4.0 minutes at typical) and the system testbench 13.1 minutes. layout/extract.tcl now extracts the flattened core with Magic's conservative merge of parallel fingers, and layout/extnetlist.py leaves out the shorted dummies and restores the schematic's port order. The netlist has 357 devices and keeps all 2,134 capacitors (3,456 fF, the whole of Magic's wiring), signoff's netgen comparison matches it with the schematic, and kick at typical gave the same figures as with signoff's own extraction in 4.0 minutes. Magic merges the eight main units, whose terminals are all shared, into one instance with m=128. The kit's hv mismatch model scales delvto and factuo by the whole area, but it draws the dl and dw terms once an instance, so the merged instance gave the eight units a single draw of those terms, and the third review's deck found the follower pair's sigma at 3.67 mV merged against 2.72 mV as eight instances (240 seeds, follower pair alone, review T3 in doc/design_review.rst). layout/extnetlist.py now splits such a merged device back into as many instances as the schematic has with the same terminals and size, so each main unit keeps its own draw.

Trim search stalling in a latch decision
  The continuous trim search first ran with Gear integration at ngspice's default reltol and a maximum step of 50 ns. At typical, some mismatch seeds stopped with "timestep too small" inside a latch decision (seed 4 at 6.36 us on the schematic, seeds 3 and 15 at 11.16 and 4.15 us on the extracted core), while others of the same run passed. A maximum step of 10 ns passed seed 4 and stopped seed 2, so the stall depends on where the steps fall. dcsearch and search48 now run with reltol=1e-4, which passed seeds 1 to 4 on the schematic and on the extracted core, and benches/search.py runs a stalled search again at a maximum step of 10 ns and then 20 ns. A search that stalls at all three fails its run.

Mismatch over 100 seeds
  A first `make mismatch JOBS=5 MISMATCH_FLAGS=--schematic` at typical on the schematic, before the reltol change above, gave 97 results and 3 stops with "timestep too small" in a latch decision.

  With the current search and the extracted core, `signoff sim signoff/mira.toml dcsearch --corner typical --samples 100 -j 4` followed by `python3 benches/mismatch.py` gave a result for all 100 seeds at typical: DC error mean -0.018 mV, sigma 0.285 mV, worst -0.554 mV (seed 63), so all 100 within ±1.5 mV. The error before trim had a mean of 1.51 mV, a sigma of 3.73 mV and a worst case of 9.80 mV (seed 1).

  The same run at slow_cold gave 99 results. At seed 65 the operating point at trial code 40 failed in every method (gmin and source stepping, then the transient operating point), while the search itself had run. The same deck without its node sets converged in 6 s, at 1.00731 V. benches/search.py now runs a level whose node sets fail once more without them, and says so in its log. A second run at slow_cold with this change (`-j 6`) gave all 100 seeds, with seed 65 at +0.210 mV after its level at code 40 was found without node sets, and the other 99 seeds as before: DC error mean -0.029 mV, sigma 0.270 mV, worst -0.481 mV (seed 55), so all 100 within ±1.5 mV. The error before trim had a mean of 0.10 mV, a sigma of 3.10 mV and a worst case of -7.72 mV (seed 2). The typical run needed no level without node sets, so its figures stand for the current search.

  With the eight main units written as eight instances (layout/extnetlist.py, review T3) and the core of 45b6b39, `make mismatch JOBS=7` gave at typical 99 results of 100: DC error mean -0.059 mV, sigma 0.287 mV, worst -0.596 mV (seed 52), all 99 within ±1.5 mV; error before trim mean -0.18 mV, sigma 3.44 mV, worst +9.65 mV (seed 29). At slow_cold it gave all 100: DC error mean -0.028 mV, sigma 0.271 mV, worst -0.501 mV (seed 20), all within ±1.5 mV; error before trim mean -0.30 mV, sigma 3.02 mV, worst -8.76 mV (seed 35). Slow_cold seed 42 found its level at 125 C again without node sets. At typical, seed 35 failed its first operating point (see "First operating point of the search" below); run again alone with the same header after the fix, it gave a DC error of -0.443 mV from an error before trim of -10.45 mV, which is not part of the summary above. The sigma of the error before trim fell from 3.73 to 3.44 mV at typical and from 3.10 to 3.02 mV at slow_cold against the merged extraction of c87499c, whose core also had the mid-scale source from vbp, so the two runs differ in more than the split.

  The same runs read the searched code again at the ends of the range. At typical, read at -40 C: mean -0.068 mV, sigma 0.372 mV, worst -0.922 mV (seed 33); read at 125 C: mean -0.012 mV, sigma 0.450 mV, worst -1.215 mV (seed 97). Searched at slow_cold and read at 125 C: mean +0.013 mV, sigma 0.630 mV, worst +1.900 mV (seed 33), with seeds 33 (+1.900 mV) and 35 (+1.787 mV) beyond 1.5 mV and seed 96 next at +1.298 mV. These three seeds had errors before trim of -6.9 to -8.8 mV and codes 39 to 41, and the trim step grows by about 16% from -40 C to 125 C, so a code eight or nine steps from 32 moves by about 1.3 mV on top of its half-step residual. The frozen code therefore does not hold ±1.5 mV over the whole range at every seed, and the rows frozen_error_hot_mismatch and frozen_error_cold_mismatch are reported, not bound; background tracking (signoff/pending, tracking) is what holds the level after READY.

Flow routing time
  The clock pin of mira_cal was first placed on the east edge 0.1 um from a Metal3 stack of the power ring, and one spacing violation held detailed routing for eight more rounds (85 s). All pins now sit on the top and bottom edges, where the ring has no stacks down to the pin layers, and routing takes 30 s.

Flow slack read as zero
  The first timing script printed every slack as 0.0000 because the call it used returns seconds. benches/flow.py now reads worst_slack in nanoseconds, and agrees with the flow's own final report within 2 ps.

Flow files outside build/
  The flow's final report saves images and wrote its run-time files to /tmp/runtime-root. benches/flow.py points XDG_RUNTIME_DIR and TMPDIR into build/flow.

ENOB bench sampling jitter
  With the sampling switch driven through the XSPICE logic, each bridge edge landed on whichever analog time step saw the clock cross, which jittered the sampling instant and held the bench at 9.83 bits with an ideal reference. A pulse source with a 1 ps fall now drives the sampling switch, and an ideal reference gives 9.90 bits, against 9.92 bits for an ideal quantiser at the same input level.

Logic testbench step size
  The first logic testbench gave tran a 0.1 ns step, which also capped ngspice's largest step, and took 278 s for its cases. A 10 ns step with the bridges' own edges brought it to about 20 s. Driving the model through the kit's buf_1 cells, as the system testbench does, cost 13 s a case, so the logic testbench bridges mira_cal straight into the model on an ideal DVDD.

Gap check on the logic fault
  With LATCH moved to the edge on which AZ falls, the two edges land at the same time, and the check that looked for the last AZ fall strictly before each LATCH found the previous step's and passed. It now takes the latest AZ fall within one step of each LATCH rise, including one at or just after it.

d_cosim with a missing image
  d_cosim keeps ngspice running without end when the vvp image can't be opened. The logic testbench compiles the image into its run folder and checks that it exists before it starts ngspice.

Decap fault and the bit-window deviation
  Straps of two decap quadrants landing on VREFN halve the decap, yet moved the model's bit-window deviation only from 0.247 to 0.326 mV at typical (0.453 mV with a quarter left), because the standing droop Q f/(gm + gmb) dominates it. The model's fitted decap is therefore held to at least 1.8 nF by its own row (model_decap), which the fault takes to 1.00 to 1.09 nF at the four corners.

Model testbench parsing
  The .noise spectrum of the block deck sits in the plot noise2 after the earlier analyses, not noise1, so the deck selects it with setplot previous. echo printed levels to six digits, so offsets are printed in uV.

ENOB bench noise source
  The model's noise for a transient run is a numpy series seeded by SIGNOFF_SEED and played by an XSPICE filesource on the vnoise input. The first ENOB runs checked that the source's first token named vnoise, which the filesource line (avnoise %v([vnoise]) ...) does not, and the bench stopped. It now accepts the node in either form.

Mid-scale source drifting from the unit cells
  The mid-scale source was a PMOS from the bias line vbp, and the trim units are NMOS mirrors of vgn, so the two currents followed different temperature laws and 32 I_cell - I_mid grew with temperature. A development deck of operating points at code 32 (extracted core of c87499c, ss, 3.0 V) read VREFP - VREF_IN as +0.134 mV at -40 C and +2.354 mV at 125 C. The mid-scale current is now taken from 32 unit mirrors in one device of the unit's 3 um by 15 um fingers, with the units' on switch and cascode (the switch was dropped later, see "Mid-scale units' switch in the supply ramp"), and returned into VFB by a cascoded 1:1 PMOS mirror. On the schematic the drift at code 32 fell to 0.054 mV at typical and 0.011 mV at ss (drift deck), and the error before trim at 27 C from +1.24 to -0.01 mV (system, typical). The trim step still grows by about 16% from -40 C to 125 C, which background tracking is to take up. The new branch draws 32 uA more from AVDD, 0.11 mW at typical (system, 7.30 against 7.19 mW).

Core wiring and the error before trim
  CI simulates a capacitance-only extraction, in which the wiring's IR drops do not appear, so the wiring's share of the error before trim is measured with signoff's own extraction of wire resistance and capacitance (doc/wiring.toml, benches/wiring.sp, `make wiring`, outside CI; about 13,400 resistors and 6,200 capacitors in mira_core). The deck takes the operating point at code 32 with the CDAC idle. Before the wiring repairs (layout of bbf138d, in a worktree of that commit) it read +0.419 mV at typical, +0.364 mV at slow_cold, +0.382 mV at slow_hot and +0.595 mV at fast_hot. With the replica sensed at the same point of its spine as the main units, the sinks' AVSS strap tied to a TopMetal1 bar at both ends and beside every unit, the mid-scale PMOS moved east and dummy rows above and below the array (layout of e2adb0e), it read +0.018 mV at typical, -0.049 mV at slow_cold and -0.052 mV at slow_hot. At fast_hot the operating point of the new layout with resistance did not converge: gmin and source stepping failed, and with the transient operating point allowed it had not finished after 50 minutes and was stopped, so that corner has no after figure. VFB sat within 0.05 mV of VREF_IN in every run that converged except the old layout at fast_hot (+0.24 mV), so most of the change is in the wiring between VFB, the replica and the main output.

Held code read at the far end of the range
  The frozen-code figures reuse the trim searches that CI already runs. dcsearch with --held reads the searched code again at each end of the temperature range that its corner did not run at, so the 16 mismatch seeds at slow_cold give the error at 125 C after a search at -40 C, and those at fast_hot the error at -40 C after a search at 125 C, for one operating point a seed. A separate search at -40 C for 16 seeds at typical would have added about 16 CPU-minutes a CI run. The -10 mV case at the OTA input runs as its own bench, offset10, at slow_cold and slow_hot.

Voltage across the lv devices
  The system testbench reads ngspice's expanded listing of the circuit, saves every net of the core's lv devices and measures each terminal pair over the whole run. Read as an instantaneous peak, the figure was 1.39 V at fast_hot on the schematic, set by the code inverters: their outputs overshoot DVDD for about 20 ps at each edge through the Miller capacitance, and trapezoidal integration rings by about 8 mV after each edge. Held for 1 ns, the pairs between DVDD-domain nets still read 1.3226 V, because the ringing outlasts a nanosecond, and held for 10 ns they read 1.32008 V, 0.08 mV above DVDD through the switches' coupling into the inverters' outputs. Those nets sit at DVDD by design, which the specification allows up to 1.32 V. lv_stress_v is therefore the largest voltage held for 10 ns across a pair that reaches a node no supply or gate drives (the switches' off sides and sources, where vcn less a threshold can appear), lv_logic_v reports the DVDD-domain pairs and lv_peak_v the instantaneous peak. On the schematic at fast_hot they read 1.143, 1.3201 and 1.392 V.

Mid-scale units' switch in the supply ramp
  The mid-scale units first carried the trim unit's lv switch, held on by DVDD, so that their mirrors saw the trim units' drain voltage. With the core extracted, the switch's source reached 1.59 V against AVSS at 1 us into the supply ramp at typical, and lv_stress_v read 1.62 V (1.72 V at fast_hot), because the mirrors stay off until vgn has charged while the cascodes already pass charge from the PMOS diode into the node and its bus (system testbench, extracted core of 722c419 merged into main). The schematic, without the buses' capacitance, had reached 1.12 V. The switch moved the mirrors' drain by only 6 mV (0.4146 against 0.4087 V at typical, -40 C, on the schematic), so it was dropped, and the units' mirror now feeds its cascode directly, with hv devices only. lv_stress_v at typical fell to 1.128 V, the trim switches' on side against their gate line.

Operating points of the whole circuit
  Each level of the trim search is an operating point of the whole circuit, and at typical it needs ngspice's dynamic gmin stepping (about 1,400 iterations, 6 s), while at slow_cold the same deck with node sets converges directly in 44 iterations. Node sets on the comparator's hold latch, AZ held high, the comparator and the level shifters left out, a larger iteration limit, source stepping and a transient operating point were tried, and none converged directly at typical. KLU halves the time of each iteration, but with KLU the first operating point of the search failed at 2 of 100 mismatch seeds at typical (seed 55: singular matrix at a noise node of a bench mux, then every gmin, source and transient method failed), while the default solver found it in the same deck. The search decks therefore keep the default solver, and KLU stays only in decks without a mismatch run (kick, system, trim and the model's block runs and kick). The drift deck had KLU too, and in the CI run of 45b6b39 its operating point at 125 C, code 48, failed at fast_hot (singular matrix at trim5, then no convergence), so the row drift_code32 had no value there and the sign-off failed. Without KLU the same deck converges at every operating point (fast_hot: drift_code32_mv 0.125 mV, schematic, signoff sim drift), and it costs about 20 s a corner either way.

First operating point of the search
  In `make mismatch` at typical, seed 35 (error before trim -10.45 mV) failed the first operating point of the search transient at reltol=1e-4: dynamic and true gmin stepping and source stepping failed, and ngspice fell back to its transient operating point, which benches/search.py refuses. It has to: the transient operating point runs mira_cal's Icarus simulation through d_cosim, which runs once, so a search that was let through read no LATCH pulse at all. The same deck at ngspice's default reltol of 1e-3 found the operating point by dynamic gmin stepping, and the deck at 1e-4 with node sets of every node from that solution converged too, at the same VREFP to 0.01 uV. benches/search.py now does this when the search's first operating point fails: a 1 ns run at reltol=1e-3 gives the node sets, and the search runs again from them at 1e-4. The level at code 32, found by its own operating point, must still agree with the search's start within 1 uV. The seed then gave -0.443 mV.

CPU of the testbenches
  A clean-clone CI run of the closed specification took 189 CPU-minutes. The largest cuts, each measured at typical with its figures compared against the run before:

  .. list-table::
     :header-rows: 1

     * - Testbench
       - Change
       - CPU before and after
       - Figures
     * - system
       - maximum step 2 ns in place of 0.5 ns, then KLU
       - 390, 250 and 183 s
       - equal to 0.1 uV, 0.1 uW and 0.1 ns (5 ns also gave equal figures, in 227 s)
     * - kick
       - conversions from 0.6 us in place of 2 us, maximum step 0.5 ns in place of 0.1 ns, KLU
       - 205, 70 and 40 s
       - deviation, load shift and charge equal to 0.2 uV and 0.1 fC
     * - comp
       - maximum step 2 ns in place of 0.2 ns, four supply crossings a corner
       - 115 and 27 s
       - decisions equal, delays within 0.01 ns
     * - dcsearch, a mismatch seed
       - no settled levels of the trial codes, which only settle_at_latch needs and which is judged without mismatch
       - up to five operating points fewer a seed; a seed now takes about 92 s at typical (search 65 s, four levels 27 s, seed 1) and 122 s at slow_cold (mean of 100 seeds, search 94 s, three levels 28 s, nine to ten jobs on the eight cores), from `make mismatch`
       - the search, its code-32 check and the DC error unchanged
     * - model
       - transistor kick over the whole pattern at 0.5 ns, KLU, two repeated operating points dropped, model burst at 2 ns
       - 143 and 100 s
       - pattern_error_pct 0.30% at 0.1 ns and 0.87% at 0.5 ns, the other figures within 0.02 points

  Gear integration in place of trapezoidal in system gave the same figures in 346 s. Six copies of the drift deck run together, with two other jobs on the machine, took 13.2 to 14.5 s of CPU each against 13.3 s for one run alone, so most of the CPU of a CI run is the work itself and not the load.

  With the drift, offset10 and held-code runs added, `time bash .ci/run` on a clean clone of 70f47e7 with an empty HOME took 32.4 minutes and 178 CPU-minutes (user 176.6, system 1.3), SIGNOFF PASS on both configurations. The mismatch seeds of dcsearch took 86 to 89 s of search and 25 to 35 s of levels each, and the nominal typical run 299 s, 150 s of it in a level whose node sets failed and which then ran through every method of the operating point, the transient one included, before it was found without them. The noise deck took 298 s at slow_cold against 16 s at typical, in the gmin stepping of two operating points without rshunt. The cuts that followed, each checked at one corner against the figures of that run:

  .. list-table::
     :header-rows: 1

     * - Change
       - Check
     * - KLU in the search transient and in every level of benches/search.py, with the default solver where KLU fails
       - dcsearch at typical: the same six decisions, LATCH levels, DC error, settle_at_latch and held errors, search 55.7 s and 9 levels 38.9 s against 85.5 and 213.5 s; seed 35 at typical, which had failed, ran with KLU in 63 s of search
     * - the transient operating point turned off in the search and its levels, so a failed operating point fails at once and its fallback starts sooner
       - the same run
     * - no level at code 32 in a mismatch seed; the runs without mismatch still check it against the search's first operating point within 1 uV
       - seed 35 at typical: the same DC error and held errors
     * - no trial-code levels in offset10 (--no-trials), which has no settle_at_latch row
       - offset10 at slow_cold: the same DC error and held error, 80 s against 147 s
     * - rshunt=1e12 and an operating-point check in the noise deck; the deck still takes its operating point twice, once for the check and once inside the noise analysis, both within the 20 s of the run with rshunt
       - noise at slow_cold: 0.0307781 mV in 20 s against 0.0307782 mV in 298 s

  Then `time bash .ci/run` on a clean clone of 643130e with an empty HOME took 21.1 minutes and 119.2 CPU-minutes (user 118.1, system 1.0), SIGNOFF PASS on both configurations. The values of the two runs were not compared row by row, because the first run's folder was replaced by the second; the checks at one corner above are what was compared. Part of the fall is load: the same runs took longer on a machine whose eight cores were all busy, for example kick at typical 46 s alone and 75 s in the first run against 39 s in the second.

  The time of each testbench at each corner in that run, from the first and last file times of each run folder under build/signoff/mira/spec (each ngspice run single-threaded, eight jobs on the eight cores, so the wall time of a run stands for its CPU time):

  .. list-table::
     :header-rows: 1

     * - Testbench
       - typical
       - slow_cold
       - slow_hot
       - fast_hot
     * - dcsearch, without mismatch
       - 112 s
       - 131 s
       - 115 s
       - 117 s
     * - dcsearch, 16 mismatch seeds
       - 1,165 s (73 s a seed)
       - 1,097 s (69 s a seed)
       -
       - 1,222 s (76 s a seed)
     * - search48
       -
       - 125 s
       - 113 s
       -
     * - offset10
       -
       - 79 s
       - 76 s
       -
     * - system
       - 186 s
       - 206 s
       - 201 s
       - 198 s
     * - model
       - 104 s
       - 125 s
       - 112 s
       - 109 s
     * - kick
       - 39 s
       - 40 s
       - 42 s
       - 39 s
     * - trim
       - 21 s
       - 21 s
       - 18 s
       - 20 s
     * - drift
       - 16 s
       - 19 s
       - 20 s
       - 19 s
     * - loop
       - 10 s
       - 14 s
       - 11 s
       - 14 s
     * - noise
       - 7 s
       - 9 s
       - 8 s
       - 9 s
     * - comp, four supply crossings
       - 24 s
       - 24 s
       - 25 s
       - 26 s
     * - comp_noise
       - under 1 s
       - under 1 s
       - under 1 s
       - 1 s
     * - enob, logic, flow, reset (no corner)
       - 58, 16, 65 and under 1 s
       -
       -
       -

  The spec phase of signoff/mira.toml took 826 s, its planted faults 222 s (kick at four corners, model at four corners and logic), and signoff/core.toml 199 s of spec, 20 s of DRC, LVS and extraction and 8 s for its planted fault.

Ground and supply paths to VREFP and VREF_IN
  AVSS is not the converter's quiet ground, VREFN is, so the psr testbench puts an AC source between the bench ground and AVSS, keeps VREFN, the bandgap and the AVDD regulator on the bench ground, lets the digital side ride on AVSS, and reads VREFP and VREF_IN against VREFN with the loop closed. On the core of 802f594 (extracted, typical, `signoff sim signoff/mira.toml psr`) the gain from AVSS to VREFP was -48.7 dB at 10 kHz, -9.6 dB at 1 MHz and -5.6 dB at its worst near 2.8 MHz, and to VREF_IN -4.5 dB. From AVDD it was -30.5 dB at its worst near 3.2 MHz. Four paths from AVSS were cut, each at its cause. The figures of the trials are from the schematic at typical with the same deck.

  * The compensation capacitor on G returned to AVSS, so above the loop's crossing G, and VREFP with it, followed AVSS. Its channel now returns to VREFN (mira_ota has a VREFN pin).
  * The comparator's 2 pF reference filter returned to AVSS and moved VREF_IN through its 20 kohm. It now returns to VREFN.
  * The followers' bodies sat on the substrate, so the body effect put AVSS onto VREFP wherever the loop had no gain. Every follower unit, the replica and the dummies now stand in isolated p-wells of one deep n-well on AVDD, each tied to its own source (VREFP or SR). Magic extracts each unit's bulk as its p-well's net, and the kit's DRC deck and LVS pass. The follower's output conductance is now gm alone, 17 to 20% below gm + gmb, so the kick deviation at slow_hot grew from 0.316 mV (CI run of 643130e) to 0.371 mV (`signoff sim` kick at slow_hot, extracted core of the new layout).
  * The decap's quadrants sat on the substrate, whose capacitance to the channel coupled AVSS onto VREFP at high frequency. With the other three cuts in and the decap on the substrate, the gain was -31.0 dB at 10 MHz, -31.5 dB at 100 MHz and -32.8 dB at 1 GHz. Each quadrant's p-well is now on VREFN in a deep n-well on AVDD (isolbox in the decap's netlist), and the gain at 100 MHz is -62.6 dB.

  With those four cuts the gain from AVSS was -39.1 dB, but VREF_IN still followed AVSS at -18.3 dB, rising to 100 MHz. Driving the OTA's input from an ideal buffer took it to -33.1 dB, so the input pair's overlap capacitance to its folding nodes, which ride on AVSS, was moving the bandgap's 10 kohm node. A 20 kohm and 2 pF filter in front of the OTA, like the comparator's, left VREF_IN at -28.9 dB and made VREFP worse (-37.2 dB), because the filtered node moved in its place and the resistor's body sits on the substrate. A 5 pF MIM capacitor from the OTA's input to VREFN holds the node itself: -41.0 dB to VREF_IN and -40.5 dB to VREFP.

  From AVDD the gain sat near -31 dB at every corner (-30.6 to -31.3 dB on the schematic with the four cuts, -31.2 to -31.9 dB on the extracted core with the input capacitor too), and with the followers' drains on a separate ideal supply it fell to -60.4 dB, so the path left is the followers' drain overlap onto G (about 1 pF into some 15 pF) and their output conductance, above the loop's crossing and below the decap's pole. A cascode between AVDD and the followers' drains, biased from AVSS, would cut it; it is not built, and psr_avdd_db meets -30 dB by 1.2 dB at slow_hot on the extracted core (1.1 dB at the worst of four mismatch seeds). The wells' own junctions (p-well to deep n-well, deep n-well to substrate) are not in Magic's extraction. Added to the schematic as isolbox elements of the units' size (eight of 16 um by 23 um on VREFP, one on SR), they moved every gain by less than 0.15 dB.

  `bash .ci/run` on a clean clone of 42fc99c gave SIGNOFF PASS on both configurations in 48.6 minutes and 289.5 CPU-minutes, with other simulations on the same eight cores for most of the run. On that machine the same day, the kick testbench at typical took 105 s of CPU on 42fc99c and 82 s on 802f594, the commit before these cuts, against 39 s in the CI run of 643130e, so the machine was slower and the new circuit costs about a quarter more a transient. Runs of the kick deck with the decap's isolbox left out, with the followers' bodies on AVSS, with the decap's bulk on AVSS, and with the compensation capacitor on AVSS or the OTA's input capacitor left out each took the same time within 10%, so the cost was not traced to one change. Run again on a clean clone of ef0d072 with nothing else on the machine, it gave SIGNOFF PASS in 42.9 minutes and 262.4 CPU-minutes. On the idle machine the kick testbench of 802f594 took 93.6 s and its drift testbench 36.3 s at typical, against 39 s in the CI run of 643130e, so the machine ran these decks about 2.4 times slower than the one that measured 119.2 CPU-minutes, and the run corresponds to about 110 CPU-minutes there. The limit of 150 CPU-minutes is not met as measured on this machine.

Clock root fanout with tracking
  With the fine search and tracking mira_cal grew from 27 to 60 flip-flops, and the stock clock tree split them into 16 clusters of three or four. The H-tree's branches were shorter than the 100 um buffer distance, so the root buffer drove all 16 and broke the fanout limit of 8 at both corners. A wider clustering diameter left the tree unchanged. A buffer distance of 20 um puts a buffer at every level (31 clock buffers, five in every path), and the fanout, slew, capacitance and slack rows are met.

Clock edges late in the logic testbench
  In the reset case of the logic testbench READY rose 170.01 cycles after the first edge of the second calibration. ngspice had taken a 1 ns step across that CLK edge, as it does at about one edge in 40 of the longest case, so the edge and the outputs it clocked landed up to 1.1 ns late. The edge tolerance of the checks is 2 ns.

Level at READY still settling
  Read in the cycle in which READY rises, VREFP lay 10 uV from its settled level whenever the last fine decision cleared its trial bit 150 ns earlier. The level at READY is read two cycles later, and the tracking cases move vnoise from cycle 173 on.

Block runs of the tracking record
  The tracking record needs the card at -40 C and at 125 C in one command run. Taken as the model testbench takes it, every operating point of the whole circuit needed dynamic gmin stepping, 7 to 9 s each at typical, and each ac run took its own operating point again, so the levels at codes 16, 32 and 48 and at fine codes 32 and 64 with the two ac runs would have cost about 55 s an end. Node sets of the code-32 solution with each trim cell mapped to a cell in the same state, as benches/search.py does, still left the point at code 48 to gmin stepping (10 s), and a dc sweep of the code took 8 s a point. benches/track.py now finds the operating point once in a 1 ns run, and its node voltages become node sets of a second run, whose two ac runs converge in under 1 s each. In the same run one transient steps the code lines through codes 16 and 48 and then fine codes 32 and 64, 1.2 us each, and reads the level at the end of each step. At slow_hot, 125 C, it gave lsb 1.16084 mV, fine_lsb 72.50 uV and offset 0.00252 mV, against 1.1608 mV, 72.465 uV and 0.0025189 mV from the operating points of the model testbench at the same corner (schematic). An end now takes 21 to 29 s.

Charge pattern repeated in the tracking record
  The first record stopped with "timestep too small" 6 us after the handover, at the end of the third period of the charge pattern. The pattern's PWL began with two points at time 0, and ngspice warned that its time points were non-increasing. The pattern now starts with one point at time 0, and the record runs through.

Time steps of the tracking record
  The first record drove mira_cal from an analog clock, digitised VREFP - VREF_IN at every time step for the bench comparator, and drew the CDAC's charge as 13 trapezoids a conversion, and it took 3.2 time points a nanosecond (851,761 points in 268 us). The clock is now a digital source, the comparator's difference is passed only while LATCH is high, so that the ripple of the conversions raises no event between decisions, and each conversion's charge is five 1 ns triangles: the sampling phase's, groups 1 to 3 each at its own edge, and groups 4 to 9 together at the edge of group 4, which falls after LATCH. The record now takes 0.8 points a nanosecond and 16 to 24 s of CPU a direction for 3,000 conversions. A maximum step of 5 ns or 100 ns in place of 20 ns moved every figure by less than 0.2 uV and the CPU by less than 2 s, because the pulses and the logic's edges set the steps.

Fine DAC segments of half a unit
  The first fine DAC had twelve segments of half a trim unit (the half-LSB cell's 1.5u/15u mirror) and a divider of eight branches. Six full segments are to cancel three of the 35 mid-scale units at the centre code 48, but half-width mirrors carry less than half a unit's current, so the centre was 0.17 mV off at typical (core_trim deck at fine 48 on the schematic) and, as a ratio of unlike devices, would drift with temperature as the mid-scale source had before T1 was fixed. The segments are now six whole trim units and the divider has sixteen branches, which put the centre at -0.008 mV and the fine step at 1/16 of the coarse step (0.0623 mV against 0.997 mV at typical, same deck).

Charge of the divider's floating sources
  With branch cascodes of 2u/10u, the step from fine code 48 to 47, which hands a segment to the divider and turns fifteen branches on, moved VREFP by 0.29 mV for about 200 ns during conversions (track_burst at typical on the schematic, 0.574 mV of deviation against 0.28 mV without a step). An off branch's cascode source floats up by about 0.3 V, and when it turns on its charge lands on the divider node, which only the 1 uA segment can pull back, so the branch currents into VFB sag until it has. Cascodes of 1u/2u hold a fifth of that charge and gave 0.357 mV. The sixteenths then split within about 15% (0.054 and 0.069 mV for the two steps of the burst), which the monotonicity does not rest on.

Comparator current at power-down read from an operating point
  The first check of the comparator's power-down read 121 uA from an operating point with the enable low, more than the 56 uA it draws when on. The operating point had found the NOR hold latch at its balanced state, both outputs at 1.57 V, which a latch never holds in a transient. The comp testbench now powers the comparator down 90 ns after its last decision and reads the current over the following 200 ns: 0.0018 uA at typical, with the decision still held.

CPU of the search with the fine bits
  The fine search added 4 us and five AZ and LATCH pairs to the search transient, and the fine DAC 130 devices to the core, so the search at typical took 222 s of CPU against 107 s before, on the schematic on the same machine, and the 16 mismatch seeds at three corners would have doubled their share of CI. The time points gather at the AZ and LATCH edges, about a hundred at each, and at the clock's analog edges; at ngspice's default reltol of 1e-3 the search takes half the points and reads VREFP at every LATCH within 3 uV of the run at the deck's 1e-4. benches/search.py now runs the search transient at 1e-3 first and falls back to 1e-4 only where that run stalls, and the operating points keep 1e-4. mira_cal's d_cosim model now takes CLK as a digital node, so neither the search nor the system testbench has an analog clock edge every 50 ns: with both changes the search at typical took 85 s (dcsearch on the schematic, same machine), and the system testbench kept its figures within 0.01 mV.

Segment mirrors off vgn
  The first drawing of the fine DAC's segment cell left out the via from each mirror's gate contact to the row's vgn bus, and signoff's LVS (`signoff extract signoff/core.toml`) found six sg13_hv_nmos gates missing from vgn. The segment cell now takes the trim cell's vgn contact.

Metal rules in the fine DAC
  The first DRC of the drawn fine DAC (`signoff run signoff/core.toml --only drc`) found 25 M2.d, 5 M3.b and one M2.c1 errors. The segment switches' gate stacks had metal2 pads of 0.3 by 0.3 um (0.09 um2 against 0.144 um2), and they are now 0.3 by 0.5 um. The five tracks over the segment row and the divider's vfb and avdd tracks were 0.5 um wide at a 0.7 um pitch, 0.2 um apart against 0.21 um, and they are now 0.4 um wide. The divider branch that always dumps had a via1 on its grounded gate with no metal2 over it, and that gate now reaches the tap strip on metal1.

Fine-step deck run time and resolution
  The first fine-step deck set each code with alterparam and a reset, and its 16 sweeps took 105 s at typical (`signoff sim signoff/core.toml core_trim --corner typical`). Almost all of it went into the resets, because each one reloads the extracted core: a reset and an operating point took 6 s, and a further operating point without a reset about 1 s. benches/core_trim.sp now sets the codes with alter on their sources and takes 75 s the same way, signoff's own extraction included. That deck also read each level as VREFP, and meas keeps seven digits, so a level had a resolution of 1 uV against a fine step of 60 uV (handover steps read 0.064 and 0.058 mV). The levels are now read as VREFP - VREF_IN, and the same steps read 0.06405 and 0.05868 mV.

Core testbench at slow_cold with the fine DAC
  With the fine DAC drawn, the first operating point of core_trim at slow_cold failed in dynamic and true gmin stepping and in source stepping, and ngspice's transient operating point had not finished after 19 minutes when the run was stopped (`signoff run signoff/core.toml`). The fine DAC adds many nodes that only off switches hold, like those of the switched-off trim cells in "Cold operating points". The deck now sets rshunt to 1e12 ohm, as the search and kick decks do, and its run at slow_cold took 65 s (`signoff sim signoff/core.toml core_trim --corner slow_cold`).

Divider row drawn for the old cascodes
  With the branch cascodes at 1u/2u and the divider row's offsets still those of the 2u/10u devices, DRC found 32 M1.b, 32 M2.b, 16 V2.c1 and one M3.c1 errors in the row, and LVS left fine_divide and every branch's two cascode sources open (`signoff run signoff/core.toml --only lvs,drc`). The straps from the cascode sources to the switches stood 0.14 um off the narrower sources, and the divide track, 4 um under the row's centre, now fell below the switches, so its metal2 rose 0.2 um from the inverters' lines to the switch gates. The row is now sized from its devices. The cascodes stand w/2 + 1 um from the branch centre, which keeps the vcn contacts where they were and makes a branch 6 um wide, the source straps run down from the sources' inner edges, the divide track lies over the branch sources, and the vfb and avdd tracks clear the taller of the branch and shared cascodes, now the 5 um shared ones. The core's area fell from 51,539 to 49,974 um2.

Comparator hold latch at the operating point
  The project's CI run of 1f0da77 failed the rows settling (kick) and model_decap (model), while `bash .ci/run` on a clean clone of the same commit passed every row on this machine. Both benches run the same transistor deck, the kick pattern from an operating point with the comparator idle and trapezoidal integration, and that operating point finds the NOR hold latch at its balanced state, both outputs at 1.40 to 1.76 V depending on the corner (see "Comparator current at power-down read from an operating point"). A transient from it leaves that state at an instant set by round-off. With gmin set to 1.1e-12 in place of ngspice's 1e-12, which is the same circuit with other round-off, the kick deck at fast_hot stopped at 23.5 ns with "timestep too small" (trouble with node avdd) while the latch's outputs split from 1.76 V to 1.41 and 2.12 V; the runs at the other corners, and at reltol 0.9e-3, passed. benches/hold.inc now holds the latch's cout low by .ic through the transient's operating point, so the transient starts from a decision; kick, the model's transistor kick and track_burst take it. The same perturbed run at fast_hot then passed, and so did kick and track_burst at every corner with gmin at 0.9e-12 and 1.1e-12 and with reltol at 0.9e-3, 24 runs. The kick's bit-window deviation at fast_hot moved from 0.2957 to 0.2954 mV, and the transistors' MSB settling error in the model testbench by at most 0.6 uV, which took msb_error_pct at typical from 0.133 to 0.174% (CI runs of 1f0da77 and 33706b9).

ngspice's messages inside its listing
  The system testbench run for the datasheet's plot (`signoff sim doc/plots.toml system`) stopped on an unparsed device line: ngspice's warning that the listing's long model lines would be truncated, which it writes to standard error, had landed between a listed line's number and its text. benches/runs.py wrote ngspice's standard output and standard error into one log, so a message landed wherever the output's buffer ended, and that moved with the length of the run's folder path; the same commit's system run in CI had read its listing whole. The level, solution and listing readers of every command testbench parse that log. ngspice's standard output, which holds the listing, the printed values and the initial solution, now has the log to itself, its messages go to a file beside it (.err), and both are checked for failures. The listing had lost lines this way without a parse error too, where a message split a line so that neither part held both the core's path and the device's model: with the messages apart the system testbench finds 238 lv devices in the core against 231, and 136 of their net pairs in the DVDD domain against 131, so lv_stress no longer reads DVDD-domain pairs, whose PMOS had been lost, as inner nodes (1.131, 1.063, 1.193 and 1.247 V at typical, slow_cold, slow_hot and fast_hot in the CI run of 33706b9, against 1.200, 1.080, 1.193 and 1.320 V in that of 1f0da77).

Levels of the search from the state it ends in
  In the CI run of 33706b9 dcsearch took 205 of the 382 CPU-minutes. In a run of signoff/mira.toml of the same code with six jobs on the eight cores (`signoff run signoff/mira.toml -j 6`), a mismatch seed took 105 to 135 s of search transient and 35 to 67 s for its three operating points, the level at the searched code and the held code at the two ends of the temperature range. Each of those points fell into gmin stepping. Their node sets came from the solution at code 32, cell by cell, and ngspice leaves every net whose name holds '#' out of its listing of the initial solution. Magic names every unnamed net of the extracted core a_X_Y#, so the node sets held 115 nets and none inside the core. ngspice's wrnodev, which writes the state at the end of a run, leaves those nets out as well. layout/extnetlist.py now drops the '#' from Magic's names and fails where a name would then clash with another. The search writes its end state with wrnodev, and the level at the searched code and the held levels take node sets of every net from that state, at the code and fine code they are read at. The trial levels of the runs without mismatch keep the cell-by-cell node sets without the flat nets, which pair with no cell. At typical with two seeds (`signoff sim signoff/mira.toml dcsearch --corner typical --samples 2 -j 3`) the three levels of a seed took 8.1 and 10.0 s against 66.6 and 35.3 s, and every figure agreed within 0.1 uV.

  The search bench also drove the trim lines through seven kit muxes, which chose between the bench code of the operating points and mira_cal's outputs. They held 84 of the 761 kit device instances (transistors and resistors, counted in the expanded listing) that every Newton iteration evaluates, and ngspice's rusage put 65 of the search transient's 76 s into loading the matrix (16,763 iterations at 4,297 time points). The code lines now switch behaviourally, as the fine lines do, behind mira_cal's kit buffers, and the search transient of a seed at typical took 77 s against 97 s. Every instance takes its mismatch draw in netlist order, so without the muxes' transistors the 16 seeds of each corner are a new draw, and the dcsearch figures in the README come from the CI run that names them.

  dcsearch, search48 and offset10 together with eight jobs on the eight cores (`signoff sim signoff/mira.toml dcsearch search48 offset10 -j 8`) then took 102 CPU-minutes of ngspice for dcsearch (5,511 s of search transient and 620 s of levels), against 124 minutes (5,985 and 1,470 s) in the run with six jobs, and every row was met. With eight jobs a seed's search took 92 to 105 s against 77 s with three, so this machine runs the same deck about a third slower when all its cores are busy.

  Five of those 52 searches stopped with "timestep too small" at ngspice's default reltol and ran again at the deck's 1e-4, which cost each about 130 s more. In the one examined (fast_hot, seed 2) ngspice named the decap's isolbox junction diodes, dinrevh at 14.4 us with a maximum step of 50 ns and dinner at 6.4 us with 20 ns, so another maximum step does not avoid the stop, and the retry is left as it is. A digital clock straight into mira_cal's model had cut the search to 85 s on the schematic, but it was taken back because mismatch searches stopped with d_cosim's "time reversal" (1f0da77). A maximum step of 10 ns in place of 2 ns in the system testbench stopped there the same way at the first clock edge, so both testbenches keep their steps.

Space beside the mid rows' wide Metal3 lines
  The mrm line of each of the four mid rows was 0.4 um wide, itself over the 0.39 um of a wide line, and ran 0.22 um from the 0.5 um vgn bus and 0.23 um from the 0.5 um mrd line over the whole row, against the 0.24 um that M3.e asks beside a wide line over a run of more than 1 um: eight breaks. `signoff run signoff/core.toml` passed DRC on it, because the kit's deck measures each metal against its own wide part and KLayout's default shielding by the coinciding edges hides the short space; on Metal3 of that layout the deck's form of the check gave no edge pair with shielding and 16 without. The mrm line is now 0.34 um wide on the same centre, 0.25 um from vgn and 0.26 um from mrd. A space check of Metal1 to Metal5 by the rules' own widths, spaces and runs (M1.e, M1.f, Mn.e, Mn.f), run once with KLayout's Python module outside CI, found the eight breaks before and none after, and `signoff run signoff/core.toml` on the new layout passed with the core_trim figures of the README's table unchanged in their last digit and the extracted wiring at 5,332.3 against 5,367.7 fF (extracted layout).
