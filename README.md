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

An OTA forces the replica follower's feedback node VFB to VREF_IN through the gate line G. The main follower shares G and is eight times wider at the same current, so VREFP follows open loop, and 2 nF of hv MOS capacitance absorbs the kicks. The 6-bit trim DAC sinks its current at VFB through a 650 ohm trim resistor, and a mid-scale source of 32 LSB feeds the same node, so the trim step is linear (about 0.9 mV) and centred on code 32. mira_cal searches the code with the auto-zeroed comparator and then turns on the half-LSB cell.

## Results

Schematic figures at the typical corner (tt, AVDD 3.3 V, DVDD 1.2 V, 27 C), each from the testbench named, run with `signoff sim signoff/mira.toml BENCH --corner typical`. No figure comes from an extracted layout or from a model yet.

| Figure | Value | Limit | Testbench |
|---|---|---|---|
| bit-window deviation, 12 conversions from the operating point | 0.245 mV | 0.8 mV | kick |
| bit-window deviation, whole circuit after calibration | 0.245 mV | 0.8 mV | system |
| DC error after calibration | +0.015 mV | ±1.5 mV | system |
| error before trim | +0.49 mV | reported | system |
| load shift at 10 MS/s | -0.14 mV | reported | system |
| READY after the supply ramp | 16.65 us | 20 us | system |
| VREFP at READY against its final value | 0.004 mV | 1 mV | system |
| AVDD power with the CDAC converting | 7.07 mW | 8 mW | system |
| phase margin of the replica loop | 79.9 deg | 60 deg | loop |
| VREFP noise, 1 kHz to 1 GHz, from .noise | 0.035 mV rms | 0.3 mV | noise |
| trim reach from code 32, down and up | 29.8 and 28.1 mV | 20 mV | trim |
| charge of the worst conversion (codes 510 to 513) | 0.653 pC | reported | kick |

Over the four corners of `signoff run signoff/mira.toml` (schematic) the system testbench gave a deviation of 0.245 to 0.317 mV, a DC error of -0.47 to +0.01 mV, READY at 16.65 us and at most 7.83 mW (fast_hot). The 16 mismatch seeds of dcsearch at typical gave DC errors of -0.47 to +0.38 mV from errors before trim of -5.6 to +7.4 mV. The phase margin was 79.9 to 81.3 deg and the noise 0.033 to 0.042 mV. At slow_cold the loop and trim testbenches do not reach an operating point, which is listed in signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic and runs the system testbench at the typical corner, printing its figures |
| `make check` | what CI runs: the pytest tests, then `signoff run signoff/mira.toml` whole |

The project needs `signoff`, the sign-off tool installed on the machine. It judges every row of signoff/mira.limits.toml (the locked copy of the limits) over the corners and mismatch samples. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is on signoff/pending, which lists the parts not built yet and every figure not met. ngspice 45 with d_cosim, Icarus Verilog 13 and Python 3 with numpy and pytest are also needed. scipy is not used.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and ip/mira.spice connecting them |
| rtl/ | mira_cal.sv |
| benches/ | ngspice testbenches, the bench CDAC and the post scripts |
| measure/ | waveform measurements in Python |
| tests/ | pytest tests, the Icarus testbench of mira_cal and generated stimulus in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
