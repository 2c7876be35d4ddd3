# MIRA reference buffer

MIRA is a replica-driving reference buffer for the 10-bit, 10 MS/s SAR ADC of a processor's voltage and thermal telemetry, on IHP SG13G2. It holds VREFP at 1.0 V against the CDAC's charge kicks, trims its own DC error at power-up and raises READY when done. The analog blocks are hand-written SPICE on the kit's sg13_hv devices (AVDD 3.0 to 3.6 V) and sg13_lv devices (DVDD 1.2 V ±10%), and the calibration logic is SystemVerilog.

```
            +-------+  G   +-------------+        +-------------+
 VREF_IN -->|+      |----->| replica x1  |   G -->| main x8     |--> VREFP --+-- CDAC
      +---->|-  OTA |      | source SR   |        | source      |            +-- 2 nF to VREFN
      |     +-------+      +------+------+        +------+------+
      +---- VFB --[ R trim ]------+                      |
            |  trim DAC (TRIM, TRIM_HALF), mid-scale     sink x8
            |  source of 32 LSB
 VREFP, VREF_IN --> comparator (auto-zero preamp, latch) --> level down --> COMP --> mira_cal
 mira_cal --> AZ, LATCH --> level up --> comparator     mira_cal --> TRIM[5:0], TRIM_HALF, READY
```

An OTA forces the replica follower's feedback node VFB to VREF_IN through the gate line G. The main follower shares G and is eight times wider at the same current, so VREFP follows open loop, and 2 nF of hv MOS capacitance absorbs the kicks. The 6-bit trim DAC sinks its current at VFB through a 650 ohm trim resistor, and a mid-scale source of 32 LSB feeds the same node, so the trim step is linear (about 0.9 mV) and centred on code 32. Each trim cell steers its current between VFB and AVDD, so its mirror stays on and a code change disturbs no bias line. mira_cal searches the code with the auto-zeroed comparator and then turns on the half-LSB cell. The comparator reaches VREF_IN through an RC filter with charge-balanced switches, so auto-zero barely moves the reference.

@RESULTS@
## Use

| Command | What it does |
|---|---|
| `make` | builds the logic and the core's layout and runs the system testbench at the typical corner |
| `make check` | what CI runs: the pytest tests, the layout, then `signoff run` whole on every configuration in signoff/ (mira.toml and core.toml) |
| `make layout` | draws mira_core with Magic into build/layout/ and extracts the netlist that the testbenches simulate |
| `make layout-png` | writes doc/mira_core_layout.png from the built GDS |
| `make mismatch` | the trim search over 100 fixed seeds at typical and slow_cold, outside CI |
| `make crossings` | each block's shortest testbench at the crossings of the supply, temperature and passive ranges, outside CI |

The project needs `signoff`, the sign-off tool installed on the machine. It judges every row of signoff/mira.limits.toml (the locked copy of the limits) over the corners and mismatch samples, and the drawn core's DRC, LVS and extraction in signoff/core.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is on signoff/pending, which lists the parts not built yet and every figure not met. ngspice 45 with d_cosim, Icarus Verilog 13, Magic, Netgen, KLayout's Python module and Python 3 with numpy and pytest are also needed, with the IHP SG13G2 kit under $PDK_ROOT. scipy is not used.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and ip/mira.spice connecting them |
| layout/ | the Magic script of mira_core, its extraction and the GDS and PNG helpers |
| rtl/ | mira_cal.sv |
| benches/ | ngspice testbenches, the bench CDAC and the post scripts |
| measure/ | waveform measurements in Python |
| tests/ | pytest tests, the Icarus testbench of mira_cal, generated stimulus in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
