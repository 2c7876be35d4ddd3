# MIRA reference buffer

MIRA is a replica-driving reference buffer for the 10-bit, 10 MS/s SAR ADC of a processor's voltage and thermal telemetry, on IHP SG13G2. It holds VREFP at 1.0 V against the CDAC's charge kicks, trims its own DC error at power-up and raises READY when done. The analog blocks are hand-written SPICE on the kit's sg13_hv devices (AVDD 3.0 to 3.6 V) and sg13_lv devices (DVDD 1.2 V ±10%), and the calibration logic is SystemVerilog.

```
            +-------+  G   +-------------+        +-------------+
 VREF_IN -->|+      |----->| replica x1  |   G -->| main x8     |--> VREFP --+-- CDAC
      +---->|-  OTA |      | source SR   |        | source      |            +-- 2 nF to VREFN
      |     +-------+      +------+------+        +------+------+
      +---- VFB --[ R trim ]------+                      |
            |  trim DAC (TRIM, TRIM_HALF), fine DAC       sink x8
            |  (FINE_SEG, FINE_DIV), mid-scale source:
            |  35 unit cells mirrored once
 VREFP, VREF_IN --> comparator (auto-zero preamp, latch) --> level down --> COMP --> mira_cal
 mira_cal --> AZ, LATCH, COMP_ON --> level up --> comparator
 mira_cal --> TRIM[5:0], TRIM_HALF, FINE_SEG[4:0], FINE_DIV[14:0], READY, TRACK_LIMIT
```

An OTA forces the replica follower's feedback node VFB to VREF_IN through the gate line G. The main follower shares G and is eight times wider at the same current, so VREFP follows open loop, and 2 nF of hv MOS capacitance absorbs the kicks. The 6-bit trim DAC sinks its current at VFB through a 650 ohm trim resistor, and a fine DAC of 96 codes, a sixteenth of that step each, sinks at the same node. A mid-scale source of 35 LSB feeds it, so the trim step is linear (about 1 mV) and centred on code 32 with the fine code at 48. The mid-scale current is taken from 35 copies of the unit cell and mirrored once into VFB, so the centre holds at every temperature. Each trim cell steers its current between VFB and AVDD, so its mirror stays on and a code change disturbs no bias line. mira_cal searches the code with the auto-zeroed comparator, turns on the half-LSB cell and searches the fine code, so READY rises within one fine step of VREF_IN. With TRACK high it then keeps deciding in the background and moves the fine code one step for every four decisions the same way, which holds the level while the die heats or cools; with TRACK low it turns the comparator off. The comparator reaches VREF_IN through an RC filter with charge-balanced switches, so auto-zero barely moves the reference. AVSS may bounce against the converter's quiet ground VREFN, so the decap, the compensation capacitor on G and the reference filters return to VREFN, and the followers and the decap stand in isolated p-wells, which keeps the gain from AVSS or AVDD to VREFP below -30 dB up to 100 MHz.

## Results

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, calibration timing, model and curves.

Each figure names the testbench that made it. The core is simulated as its extracted layout (capacitance only, build/layout/mira_core.spice) and the other blocks as schematics, except where a row says model. Typical is tt, AVDD 3.3 V, DVDD 1.2 V and 27 C. Both columns come from one `bash .ci/run` on a clean clone of commit 33706b9 with an empty HOME on this machine, which runs `signoff run` whole on signoff/mira.toml and signoff/core.toml (build/signoff/mira/spec/values.csv of that run); the worst column is the worst corner over typical, slow_cold, slow_hot and fast_hot. Rows marked "run of 11dbf2a" come from `signoff sim signoff/mira.toml dcsearch search48 offset10 -j 8` on commit 11dbf2a, whose search bench draws the mismatch seeds anew (doc/design_notes.rst, "Levels of the search from the state it ends in"); at typical its figures without mismatch agree within 0.1 uV with a run of the code before it. Rows marked model come from the Verilog-A model, whose parameters come from block runs of the transistors at the same corner.

| Figure | Typical | Worst over the corners | Limit | Testbench |
|---|---|---|---|---|
| bit-window deviation, 12 conversions from the operating point | 0.280 mV | 0.371 mV (slow_hot) | 0.8 mV | kick |
| bit-window deviation, whole circuit after calibration | 0.273 mV | 0.354 mV (slow_hot) | 0.8 mV | system |
| DC error after calibration, coarse and fine search | -0.066 mV | -0.066 mV (typical); -0.059 to +0.004 mV at the others | ±1.5 mV | system |
| DC error after the coarse bits and TRIM_HALF, before the fine bits | -0.464 mV | +0.558 mV (slow_hot) | reported | dcsearch |
| DC error after the search, 16 seeds a corner (typical column over the seeds) | -0.102 to +0.108 mV | +0.293 mV (fast_hot seed) | ±1.5 mV | dcsearch, run of 11dbf2a |
| the same read before the fine bits, 16 seeds a corner | -0.459 to +0.255 mV | +0.544 mV (fast_hot seed) | reported | dcsearch, run of 11dbf2a |
| DC error after the search, 100 seeds at typical and slow_cold, outside CI, before the fine DAC (mean, sigma, worst) | -0.059, 0.287, -0.596 mV (99 seeds) | -0.501 mV (slow_cold, 100 seeds) | ±1.5 mV | dcsearch, `make mismatch` on 45b6b39 |
| VREFP at LATCH against its settled level | 0.021 mV | 0.024 mV (slow_hot) | 0.05 mV | dcsearch |
| DC error, balance near code 48 | | -0.060 mV (slow_hot) | ±1.5 mV | search48 |
| change of VREFP - VREF_IN at code 32 from -40 C to 125 C | +0.078 mV | +0.169 mV (fast_hot) | ±0.5 mV | drift |
| trim step at -40 C and at 125 C, and its growth | 0.918 and 1.094 mV, +19.1% | 0.967 and 1.150 mV (slow), +19.6% (fast_hot) | reported | drift |
| DC error at the far end of the range with the searched code and fine code held, 16 seeds (typical column: read at -40 C and 125 C) | -0.754 to +0.748 mV | -1.473 mV (searched at fast_hot, read at -40 C), -1.230 mV (searched at slow_cold, read at 125 C) | reported | dcsearch, run of 11dbf2a |
| same, 100 seeds outside CI, before the fine DAC, searched at slow_cold and read at 125 C (mean, sigma, worst) | | +0.013, 0.630, +1.900 mV; 2 seeds beyond 1.5 mV | reported | dcsearch, `make mismatch` on 45b6b39 |
| same with -10 mV at the OTA input | | +1.870 mV (searched at slow_cold, read at 125 C) | reported | offset10 |
| error before trim at code 32 | -0.021 mV | -0.174 mV (slow_hot) | reported | system |
| error before trim at code 32 with the core's wire resistance, outside CI, before the fine DAC | +0.018 mV | -0.052 mV (slow_hot; no figure at fast_hot) | reported | wiring, `make wiring` on e2adb0e |
| load shift at 10 MS/s | -0.166 mV | -0.222 mV (slow_hot) | reported | system |
| READY after the start of a 1 us supply ramp, RST_N released 2 us after its start | 19.05 us | 19.05 us (every corner) | 20 us | system |
| VREFP at READY against its final value | 0.007 mV | 0.059 mV (slow_hot) | 1 mV | system |
| AVDD power with the CDAC converting, TRACK low | 7.10 mW | 7.88 mW (fast_hot) | 8 mW at typical | system |
| largest voltage across an lv device of the core, held 10 ns | 1.131 V | 1.247 V (fast_hot) | 1.32 V | system |
| VREF_IN kick at the auto-zero edges | 0.047 mV | 0.058 mV (fast_hot) | reported | system |
| phase margin of the replica loop | 80.0 deg | 79.7 deg (slow_cold) | 60 deg | loop |
| VREFP noise, 1 kHz to 1 GHz, from .noise | 0.032 mV rms | 0.038 mV rms (slow_hot) | 0.3 mV | noise |
| gain from AVSS to VREFP, worst from 1 kHz to 100 MHz, VREFN as the reference | -40.3 dB | -39.1 dB (fast_hot); -39.4 dB at the worst of 4 seeds at slow_hot | -30 dB | psr |
| gain from AVDD to VREFP, worst from 1 kHz to 100 MHz | -31.8 dB | -31.3 dB (slow_hot); -31.2 dB at the worst of 4 seeds there | -30 dB | psr |
| gain from AVSS and from AVDD to VREF_IN, worst from 1 kHz to 100 MHz | -40.0 and -44.3 dB | -38.1 dB (fast_hot) and -44.2 dB (slow_cold) | reported | psr |
| comparator input noise, from .noise | 72.4 uV | 93.7 uV (fast_hot) | reported | comp_noise |
| comparator AVDD current with its enable low | 0.0018 uA | 0.0066 uA (fast_hot) | 0.1 uA | comp |
| trim reach from code 32, down and up | 32.5 and 30.4 mV | 31.6 and 29.8 mV (slow_cold) | 20 mV | trim |
| trim step and fine step of the drawn core alone | 1.00 and 0.062 mV | 0.97 to 1.16 mV and at most 0.077 mV | 0.65 to 1.3 mV and 0.1 mV | core_trim (signoff/core.toml) |
| charge of the worst conversion (codes 510 to 513) | 0.653 pC | 0.711 pC (slow_hot) | reported | kick |
| bit-window deviation while the fine code steps at conversion edges and an MSB switch, 20 conversions | 0.359 mV | 0.442 mV (slow_hot) | 0.8 mV | track_burst |
| change of VREFP for one fine step, whole buffer | 0.069 mV | 0.073 mV (slow_hot) | 0.1 mV | track_burst |
| VREFP's mean over the last 100 of 3,000 conversions after the search at one end of -40 to 125 C and tracking at the other (model) | +0.114 mV | +0.135 mV (slow_hot) | ±0.5 mV | track |
| fine code peak-to-peak over the last 500 conversions, and conversions until within 0.5 mV (model) | 1 code, 1,538 | 1 code, 1,666 | 2 codes; reported | track |
| model against transistors, settling error at the end of the MSB window | 0.174% | | 25% at typical | model |
| model against transistors, signed bit-window deviation over the kick pattern | 1.09% | 1.92% (fast_hot) | 25% | model |
| model against transistors, largest difference at any bit-window end of the kick pattern | 2.76% | 4.12% (fast_hot) | reported | model |
| model's bit-window deviation, 200 conversions (model) | 0.281 mV | 0.372 mV (slow_hot) | 0.8 mV | model |
| decap fitted to the output impedance | 2.109 nF | 1.996 nF (slow_hot) | at least 1.8 nF | model |
| ENOB at a Nyquist input, 1,024 conversions (model) | 9.90 bits | | 9.5 bits, stretch | enob |
| calibration logic around the model, 50 cases with tracking (model) | 0 failures | | 0 | logic |
| reset test of mira_cal in Icarus, 268 checks | 0 failures | | 0 | reset |
| stock OpenROAD flow of mira_cal (60 flip-flops): routing, slew, capacitance and fanout violations, setup and hold slack with a 5% derate | 0, 0, 0, 0, 79.18 ns (slow), 0.102 ns (fast) | | 0, 0, 0, 0, 0 ns, 0 ns | flow |

dcsearch runs 16 fixed mismatch seeds at typical, slow_cold and fast_hot and one run without mismatch at every corner; each reads the searched code again at the ends of the temperature range its corner did not run at. The comparator's noise is an estimate from .noise at its compare phase, as ngspice has no periodic noise analysis. Power is held at typical only. The 100-seed rows come from `make mismatch JOBS=7` on commit 45b6b39, before the fine DAC (the trim search of that commit, before KLU), read by benches/mismatch.py: at typical 99 seeds gave a result, and seed 35, whose first operating point failed there, gave -0.443 mV when run alone after benches/search.py learned to find that point again; they were not run again with the fine DAC. With the code and the fine code held, the level does not stay within ±1.5 mV over the whole temperature range at every seed (none of the 48 seeds of 11dbf2a's draw, worst -1.473 mV, but two of the 48 seeds of the draw before it and two of 100 in the run before the fine DAC); background tracking (TRACK high) is what holds it, shown on the model by the track testbench. The wiring row comes from `make wiring` with signoff's extraction of wire resistance (doc/wiring.toml), where the operating point at fast_hot did not converge. The crossings of the supply, temperature and passive ranges, the mismatch and wiring runs and the CPU of every testbench are recorded in doc/design_notes.rst, and the faults found in the plan and in the landings in doc/design_review.rst.

`bash .ci/run` on a clean clone of 33706b9 with an empty HOME and no other work on this machine gave SIGNOFF PASS on signoff/core.toml and on signoff/mira.toml (40 of 40 spec items, 5 of 5 faults) with 271 pytest tests, in 64.3 minutes and 381.7 CPU-minutes (user 378.7, system 3.0). That is over the limit of 30 minutes and 150 CPU-minutes, and signoff/pending lists it. The 48 mismatch searches and four nominal searches of dcsearch took 205 CPU-minutes of ngspice, the model testbench 20, track 14 and search48 11; the whole search transient with the fine bits costs 160 to 390 s a seed on the extracted core. The project's CI run of the commit before these, 1f0da77, failed settling and model_decap, because the kick transient, which the model testbench also runs, could stop where the comparator's balanced hold latch fell over (doc/design_notes.rst, "Comparator hold latch at the operating point").

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each must fail the row named here.

| Patch | Slip | Row that fails |
|---|---|---|
| tests/faults/bias_reference_width.patch | bias reference diode drawn ten times too wide | settling (kick) |
| tests/faults/decap_straps.patch | straps of two decap quadrants land on VREFN | model_decap (model) |
| tests/faults/latch_on_az_edge.patch | LATCH on the edge on which AZ falls | logic_bench (logic) |
| tests/faults/vrefp_bus_short.patch | VREFP bus of the drawn core misses one main follower unit | LVS (signoff/core.toml) |
| tests/faults/comp_cap_on_avss.patch | loop compensation capacitor returned to AVSS instead of VREFN | psr_avss_db (psr) |
| tests/faults/track_direction.patch | tracking counter counts the wrong way for COMP | track_error (track, model) |

## Layout

mira_core is drawn by layout/mira_core.tcl from the kit's device generators in Magic as one common-centroid array of 49,974 um2 (signoff/core.toml, mira_core.area_um2). The nine follower units stand in one row with the replica in the middle (M M M M R M M M M) and a dummy at each end, and their cascoded sinks repeat that order below them. The row sits in one deep n-well on AVDD, and every unit stands on its own isolated p-well tied to its source, so no follower's body sees the substrate. Every unit meets the VREFP bus at the same point of its spine, and the replica is sensed at that point on a line of its own. A TopMetal1 bar over the sinks ties their AVSS strap at both ends and beside every unit. The 63 trim units and the half-LSB cell form an 8 by 8 array on the same axis, with the binary groups interleaved by column about its centre.

A segment row through the centre of the array parts the trim rows, four above it and four below. It holds the fine DAC's six segment mirrors, which are trim units, in pairs about the centre (segments 4, 2 and 0 to the west, 1, 3 and 5 to the east), and one unit of the mid-scale source on the centre itself. The other 34 mid-scale units fill two rows above and two below the trim rows, eight in each outer row and nine in each inner one, so the centroid of all 35 lies on the array's centre, which an odd count cannot reach in rows of even length. A dummy row ends the array at the top and at the bottom, and dummies end every row. The mid-scale PMOS mirror (28 um a side) sits east of the array, away from every sink, with its diode and output interleaved. The trim resistor sits under the replica, between the follower row and the array. Under the array and the collectors of its code lines, the sixteen divider branches stand in one row between two dummies, with the shared output and dump cascodes at its west end. The branches are placed centre-out in code order (branch 0 just east of the row's centre, branch 1 just west of it, and so on), so that a gradient along the row does not add up over the fine code, and their cascodes are turned a quarter so that a branch is 6 um wide. The segment row's full, divide and dump tracks reach the divider on Metal5. The 27 code inverters form one row under the divider: the seven of the trim code and the five of the segment lines to the west, and each divider inverter under its own branch.

The core passes the kit's DRC deck with no error and matches its schematic in LVS. That deck measures the space beside a metal line wider than 0.39 um (M2.e to M5.e, 0.24 um over a run of more than 1 um) against the metal's own wide part, and KLayout's default shielding by the coinciding edges hides a short space there: on Metal3, the one metal where that was tried, its form of the check reported none of the short spaces that the same check without shielding finds (doc/design_notes.rst, "Space beside the mid rows' wide Metal3 lines"). A space check of Metal1 to Metal5 by the rules' own widths, spaces and runs (M1.e, M1.f, Mn.e, Mn.f), run once on this layout with KLayout's Python module and not part of CI, finds no short space; the mid rows' mrm lines are 0.34 um wide for it, 0.25 um from vgn and 0.26 um from mrd, both 0.5 um wide. The testbenches simulate a capacitance-only extraction by Magic in which parallel fingers are merged, merged units split again into the schematic's instances so that each keeps its own mismatch draw, and shorted dummies left out (504 devices, 5,332 fF of wiring, from `make layout`). core_trim finds the level where VFB meets VREF_IN on the drawn core alone, for trim codes 31 to 33 and for the fine codes at both ends and on each side of every segment handover. The figures below come from one `signoff run signoff/core.toml` on this layout, without mismatch, which ended in SIGNOFF PASS and gave the area above.

| Figure (mV) | Typical | slow_cold | slow_hot | fast_hot | Limit |
|---|---|---|---|---|---|
| trim step about code 32 | 0.996 | 0.974 | 1.160 | 1.048 | 0.65 to 1.3 |
| VREFP at code 32 against VREF_IN | -0.007 | -0.027 | -0.045 | -0.029 | reported |
| fine step, mean from code 0 to 95 | 0.0622 | 0.0608 | 0.0725 | 0.0655 | at most 0.1 |
| largest fine step at a segment handover or 48 to 49 | 0.0718 | 0.0622 | 0.0742 | 0.0772 | at most 0.1 |
| smallest of those steps | 0.0540 | 0.0597 | 0.0682 | 0.0555 | at least 0.001 |
| reach from fine code 48 down to 0 | 2.997 | 2.924 | 3.490 | 3.164 | at least 2.5 |
| reach from fine code 48 up to 95 | 2.911 | 2.854 | 3.396 | 3.056 | at least 2.5 |

![mira_core layout](doc/mira_core_layout.png)

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic and the core's layout and runs the system testbench at the typical corner |
| `make check` | what CI runs: the pytest tests, the layout, then `signoff run` whole on every configuration in signoff/ (mira.toml and core.toml) |
| `make layout` | draws mira_core with Magic into build/layout/ and extracts the netlist that the testbenches simulate |
| `make layout-png` | writes doc/mira_core_layout.png from the built GDS |
| `make mismatch` | the trim search over 100 fixed seeds at typical and slow_cold, outside CI |
| `make wiring` | the error before trim at code 32 at every corner with the core's wire resistance extracted by signoff (doc/wiring.toml), outside CI |
| `make crossings` | each block's shortest testbench at the crossings of the supply, temperature and passive ranges, outside CI |
| `make model` | compiles the Verilog-A model ip/mira_model.va with OpenVAF into build/model/ |
| `make flow` | runs the stock OpenROAD flow on mira_cal into build/flow/ and prints its routing violations and slack |
| `make plots` | runs the testbenches behind the datasheet's curves (doc/plots.toml, typical corner, the burst at slow_hot) and writes the PNG files in doc/ |

The project needs `signoff`, the sign-off tool installed on the machine. It judges every row of signoff/mira.limits.toml (the locked copy of the limits) over the corners and mismatch samples, and the drawn core's DRC, LVS and extraction in signoff/core.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is on signoff/pending, which lists the parts not built yet and every figure not met. ngspice 45 with d_cosim, Icarus Verilog 13, OpenVAF, Magic, Netgen, KLayout's Python module, Yosys, OpenROAD with its flow scripts (ORFS) under $FLOW_HOME, and Python 3 with numpy and pytest are also needed, with the IHP SG13G2 kit under $PDK_ROOT. `make plots` needs matplotlib as well. scipy is not used: the model's fits and the spectrum are plain numpy.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, ip/mira.spice connecting them, and the Verilog-A model ip/mira_model.va |
| layout/ | the Magic script of mira_core, its extraction and the GDS and PNG helpers |
| rtl/ | mira_cal.sv |
| flow/ | the configuration, constraints and hooks of the stock OpenROAD flow for mira_cal |
| benches/ | ngspice testbenches, the bench CDAC, the post scripts and the command testbenches (trim search, model, ENOB, logic, reset, flow) |
| measure/ | waveform, model-fit, spectrum and logic-check measurements in Python |
| tests/ | pytest tests, the Icarus testbench of mira_cal, generated stimulus in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, its plots, their script and the configuration of their extra bench (plots.toml), the configuration of the wiring run (wiring.toml), the design review table and the design notes |
