MIRA reference buffer
=====================

MIRA drives the reference of a 10-bit, 10 MS/s SAR ADC on IHP SG13G2. It holds VREFP at the level of VREF_IN (1.0 V) against the charge that the CDAC draws in every bit window, trims its own DC error at power-up and raises READY when VREFP is ready for conversion. The output stage is an open-loop source follower whose gate is set by a replica loop, so VREFP recovers from a kick through the follower's gm and 2 nF of decoupling, not through a feedback amplifier.

Unless a figure says otherwise, typical is tt, AVDD 3.3 V, DVDD 1.2 V and 27 C, and the worst case is taken over the corners of the table below. Each figure names the testbench that produced it and whether it comes from the transistors with the extracted core, from the schematic or from the Verilog-A model.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - AVDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - DVDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     -
     - 125
     - C
   * - VREF_IN, through the bandgap's source resistance of 10 kohm
     -
     - 1.0
     -
     - V
   * - IBIAS, sourced from AVDD
     -
     - 10
     -
     - uA
   * - CLK of mira_cal
     -
     - 10
     -
     - MHz
   * - Conversion rate of the converter
     -
     - 10
     -
     - MS/s

The corners are typical (tt, 3.3 V, 1.2 V, 27 C, typical passives), slow_cold (ss, 3.0 V, 1.08 V, -40 C, wcs), slow_hot (ss, 3.0 V, 1.08 V, 125 C, wcs) and fast_hot (ff, 3.6 V, 1.32 V, 125 C, bcs).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - AVDD, AVSS
     - supply
     - 3.0 to 3.6 V
     - every hv block; AVSS is the substrate and may bounce against VREFN
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - level shifters, trim switches, mira_cal
   * - VREF_IN
     - input
     - 1.0 V
     - reference from the bandgap
   * - IBIAS
     - input
     - AVDD
     - 10 uA bias current
   * - VREFP
     - output
     - 1.0 V
     - reference to the CDAC
   * - VREFN
     - ground
     - 0 V
     - quiet ground: return of the CDAC, the decap, the loop compensation and the reference filters
   * - TRIM[5:0], TRIM_HALF, FINE_SEG[4:0], FINE_DIV[14:0], AZ, LATCH, COMP_ON
     - input
     - DVDD
     - from mira_cal; FINE_SEG and FINE_DIV are thermometer lines of the fine code, and COMP_ON high turns the comparator on
   * - COMP
     - output
     - DVDD
     - comparator decision to mira_cal, high when VREFP is above VREF_IN
   * - CLK, RST_N
     - input
     - DVDD
     - mira_cal
   * - TRACK
     - input
     - DVDD
     - tracking on after READY
   * - READY
     - output
     - DVDD
     - high once the trim is done
   * - TRACK_LIMIT
     - output
     - DVDD
     - high while READY is high and the fine code sits at 0 or 95

Electrical characteristics
--------------------------

Figures from the transistors were taken with the core as its extracted layout (capacitance only) and the other blocks as schematics, from one `bash .ci/run` on a clean clone of commit 33706b9 with an empty HOME on this machine, which runs `signoff run` whole. Rows marked `make mismatch` or `make wiring` come from those runs outside CI, named in the row. Commit 11dbf2a removed the search bench's kit muxes, which draws the mismatch seeds of dcsearch anew, and the README gives that draw's figures; the seed rows here are from the draw of 33706b9.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Worst corner
     - Limit
     - Testbench
   * - VREFP at the end of every bit window, 12 conversions at 10 MS/s, against the quiet level
     - 0.280 mV
     - 0.371 mV (slow_hot)
     - 0.8 mV
     - kick
   * - Same, whole circuit from the supply ramp after calibration
     - 0.273 mV
     - 0.354 mV (slow_hot)
     - 0.8 mV
     - system
   * - DC error after calibration (coarse and fine search), CDAC idle
     - -0.066 mV
     - -0.066 mV (typical); -0.059 to +0.004 mV at the others
     - ±1.5 mV
     - system
   * - DC error after the coarse bits and TRIM_HALF, before the fine bits
     - -0.464 mV
     - +0.558 mV (slow_hot)
     - reported
     - dcsearch
   * - DC error after the trim search, 16 mismatch seeds a corner
     - -0.132 to +0.055 mV
     - -0.120 to +0.150 mV (fast_hot)
     - ±1.5 mV
     - dcsearch
   * - Same, read before the fine bits
     - -0.552 to +0.390 mV
     - -0.433 to +0.525 mV (fast_hot)
     - reported
     - dcsearch
   * - DC error after the trim search, 100 mismatch seeds, `make mismatch` outside CI on 45b6b39, before the fine DAC
     - mean -0.059 mV, sigma 0.287 mV, worst -0.596 mV (99 seeds; seed 35 alone -0.443 mV)
     - worst -0.501 mV at slow_cold (mean -0.028 mV, sigma 0.271 mV)
     - ±1.5 mV
     - dcsearch
   * - DC error before trim, 100 mismatch seeds, `make mismatch` outside CI on 45b6b39
     - sigma 3.44 mV, worst +9.65 mV (99 seeds; seed 35 alone -10.45 mV)
     - sigma 3.02 mV, worst -8.76 mV at slow_cold
     - reported
     - dcsearch
   * - DC error before trim, at code 32
     - -0.021 mV
     - -0.174 mV (slow_hot)
     - reported
     - system
   * - DC error before trim, at code 32, with the core's wire resistance extracted, `make wiring` outside CI on e2adb0e, before the fine DAC
     - +0.018 mV
     - -0.052 mV (slow_hot); no figure at fast_hot, where the operating point did not converge
     - reported
     - wiring
   * - Mean shift of VREFP under the 10 MS/s load
     - -0.166 mV
     - -0.222 mV (slow_hot)
     - reported
     - system
   * - READY after the start of a 1 us supply ramp, RST_N released 2 us after its start
     - 19.05 us
     - 19.05 us
     - 20 us
     - system
   * - VREFP at READY against its final value
     - 0.007 mV
     - 0.059 mV (slow_hot)
     - 1 mV
     - system
   * - AVDD power with the CDAC converting at 10 MS/s, TRACK low
     - 7.10 mW
     - 7.88 mW (fast_hot)
     - 8 mW at typical
     - system
   * - Phase margin of the replica loop
     - 80.0 deg
     - 79.7 deg (slow_cold)
     - 60 deg
     - loop
   * - VREFP noise from 1 kHz to 1 GHz, estimated from .noise
     - 0.032 mV rms
     - 0.038 mV rms (slow_hot)
     - 0.3 mV
     - noise
   * - Trim reach from code 32, down and up
     - 32.5 and 30.4 mV
     - 31.6 and 29.8 mV (slow_cold)
     - 20 mV
     - trim
   * - Charge of the worst conversion (codes 510 to 513)
     - 0.653 pC
     - 0.711 pC (slow_hot)
     - reported
     - kick
   * - Excursion of VREF_IN at the auto-zero edges, through 10 kohm
     - 0.047 mV
     - 0.058 mV (fast_hot)
     - reported
     - system
   * - Comparator noise referred to its input, estimated from .noise
     - 72.4 uV
     - 93.7 uV (fast_hot)
     - reported
     - comp_noise
   * - Comparator AVDD current with its enable low, after its last decision
     - 0.0018 uA
     - 0.0066 uA (fast_hot)
     - 0.1 uA
     - comp
   * - Largest voltage across any terminal pair of the core's lv devices that reaches a node no supply or gate drives, held for 10 ns, over the supply ramp, calibration and conversions
     - 1.131 V
     - 1.247 V (fast_hot)
     - 1.32 V
     - system
   * - Same between DVDD-domain nets, held for 10 ns, and the instantaneous peak of any pair
     - 1.200 and 1.380 V
     - 1.320 V (fast_hot, DVDD 1.32 V) and 1.535 V (slow_cold)
     - reported
     - system

ngspice has no periodic noise analysis, so both noise figures are estimates from .noise of the circuit held in one phase.

.. image:: mira_loop.png

The replica loop's gain by Tian's method at the OTA's feedback input, the figure behind the phase-margin row (loop testbench, typical corner, extracted core, `make plots` runs on 850529b).

.. image:: mira_noise.png

The noise density of VREFP against VREFN with the comparator idle, the spectrum whose integral from 1 kHz to 1 GHz is the noise row (noise testbench, typical corner, extracted core, `make plots` runs on 850529b).

Supply and ground rejection
---------------------------

AVSS is taken as the processor's noisy ground and VREFN as the converter's quiet one, so everything that holds VREFP or VREF_IN returns to VREFN: the decap, the loop compensation capacitor on G, the comparator's reference filter and a 5 pF capacitor at the OTA's input. The followers and the replica stand in isolated p-wells tied to their own sources, and the decap's quadrants in p-wells on VREFN, each in a deep n-well on AVDD, so the substrate reaches neither a body nor a plate of VREFP. The gain is measured with the loop closed, from an AC source between the bench ground and AVSS with VREFN on the bench ground through 0.1 ohm, and from one in series with AVDD, reading VREFP and VREF_IN against VREFN (psr testbench, extracted core, `bash .ci/run` on 33706b9).

.. list-table::
   :header-rows: 1

   * - Gain
     - Typical
     - Worst corner
     - Limit
   * - AVSS to VREFP, worst from 1 kHz to 100 MHz
     - -40.3 dB at 2.8 MHz
     - -39.1 dB at 2.2 MHz (fast_hot)
     - -30 dB
   * - AVDD to VREFP, worst from 1 kHz to 100 MHz
     - -31.8 dB at 3.2 MHz
     - -31.3 dB at 2.5 MHz (slow_hot); -31.2 dB at the worst of four mismatch seeds there
     - -30 dB
   * - AVSS to VREFP at 10 kHz, 1 MHz, 10 MHz, 100 MHz and 1 GHz
     - -80.2, -44.1, -46.2, -62.2 and -59.9 dB
     -
     - reported
   * - AVDD to VREFP at the same frequencies
     - -75.3, -36.7, -37.0, -56.2 and -74.0 dB
     -
     - reported
   * - AVSS to VREF_IN, worst from 1 kHz to 100 MHz
     - -40.0 dB
     - -38.1 dB (fast_hot)
     - reported
   * - AVDD to VREF_IN, worst from 1 kHz to 100 MHz
     - -44.3 dB
     - -44.2 dB (slow_cold)
     - reported

The gain from AVDD peaks near the loop's crossing, where the followers' drain overlap moves G and neither the loop nor the decap holds VREFP yet. Below about 100 kHz the loop removes every path, and above about 10 MHz the decap does.

.. image:: mira_rejection.png

The gain from AVSS and AVDD to VREFP, and from AVSS to VREF_IN, at typical and at slow_hot, the corner of the lowest rejection from AVDD (psr testbench, extracted core, `make plots` runs on 850529b).

Trim DAC
--------

.. image:: mira_trim.png

VREFP at each of the 64 trim codes with the replica loop closed, and the step from each code to the next (trimcurve testbench in doc/plots.toml, typical corner, extracted core, `make plots` runs on 850529b). At typical the steps run from 0.97 to 1.04 mV and shrink slowly towards the top codes, so the curve is monotonic and the coarse search with the half-LSB cell leaves at most half a step, about 0.52 mV, which the fine search then brings within one fine step. The trim testbench in CI measures the reach and the two end steps at every corner, not the whole curve, because the 64 operating points took four minutes at typical.

The fine DAC tracks VREFP after READY and finishes the power-up search. Its 96 codes step a sixteenth of the coarse step and never carry into the coarse cells. Six segments, each a trim unit's mirror, go to VFB below the code's upper part (FINE_SEG), the segment at it feeds a divider of sixteen branches, of which the code's lower part (FINE_DIV) reach VFB, and the segments above it dump. A step therefore adds or removes one branch, or hands the divided segment to VFB together with its last branch, so the DAC is monotonic whatever the mismatch. Three more mid-scale units cancel the three full segments of the centre code 48, which keeps the centre on code 32's level at any temperature. A code change steers current between VFB and AVDD, as the coarse cells do, and disturbs no bias line.

.. list-table::
   :header-rows: 1

   * - Fine DAC, drawn core alone (core_trim in signoff/core.toml, `signoff run` of the drawn core on this revision)
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
     - Limit
   * - Mean step from code 0 to 95
     - 0.062 mV
     - 0.061 mV
     - 0.073 mV
     - 0.066 mV
     - 0.1 mV
   * - Largest and smallest step at the segment handovers and at 48 to 49
     - 0.072 and 0.054 mV
     - 0.062 and 0.060 mV
     - 0.074 and 0.068 mV
     - 0.077 and 0.056 mV
     - 0.1 mV, above 0
   * - Reach from code 48, down and up
     - 3.00 and 2.91 mV
     - 2.92 and 2.85 mV
     - 3.49 and 3.40 mV
     - 3.16 and 3.06 mV
     - 2.5 mV each way

DC level over temperature
-------------------------

The mid-scale current that centres the trim DAC on code 32 is taken from 35 copies of the trim unit's mirror and returned into VFB by a 1:1 PMOS mirror, so the 32 unit currents of code 32 and the three full fine segments of fine code 48, less the mid-scale current, stay near zero at every temperature, and a trimmed code keeps its level while the die heats or cools. What still moves is the trim step, which grows by about 16% from -40 C to 125 C, so a code far from 32 moves by that share of its distance from 32. The figures below come from the drift and dcsearch testbenches of `bash .ci/run` on 33706b9 (core extracted) and from `make mismatch` on 45b6b39, before the fine DAC.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold and slow_hot
     - fast_hot
     - Limit
   * - Change of VREFP - VREF_IN at code 32 from -40 C to 125 C, no mismatch (drift)
     - +0.078 mV
     - +0.020 mV
     - +0.169 mV
     - ±0.5 mV
   * - Trim step at -40 C and at 125 C (drift)
     - 0.918 and 1.094 mV
     - 0.967 and 1.150 mV
     - 0.867 and 1.036 mV
     - reported
   * - Growth of the trim step from -40 C to 125 C (drift)
     - 19.1%
     - 18.8%
     - 19.6%
     - reported

The searched code and fine code held and read at the other end of the range, with the CDAC idle (dcsearch, one operating point a seed after the search):

.. list-table::
   :header-rows: 1

   * - Case
     - DC error at the far end
     - Testbench
   * - Searched at 27 C (typical), read at -40 C and at 125 C, 16 seeds
     - -0.220 to +0.594 mV and -1.084 to +0.415 mV
     - dcsearch
   * - Searched at -40 C (slow_cold), read at 125 C, 16 seeds
     - -1.526 to +0.507 mV
     - dcsearch
   * - Searched at 125 C (fast_hot), read at -40 C, 16 seeds
     - -0.691 to +1.595 mV
     - dcsearch
   * - Searched at -40 C (slow_cold), read at 125 C, 100 seeds, `make mismatch` outside CI on 45b6b39, before the fine DAC
     - mean +0.013 mV, sigma 0.630 mV, worst +1.900 mV; 2 seeds beyond 1.5 mV
     - dcsearch
   * - Searched at 27 C (typical), 99 seeds, `make mismatch` outside CI on 45b6b39, before the fine DAC, read at -40 C and at 125 C
     - sigma 0.372 and 0.450 mV, worst -0.922 and -1.215 mV
     - dcsearch
   * - -10 mV at the OTA input, searched at -40 C (slow_cold) and read at 125 C, and searched at 125 C (slow_hot) and read at -40 C, no mismatch
     - +1.870 and -1.622 mV
     - offset10

The held code stays within ±1.5 mV at most seeds, but not at all: two of the 48 seeds above read -1.53 and +1.60 mV at the far end, and in the 100-seed run before the fine DAC the seeds with the largest error before trim sat eight or nine codes from 32, where the 19% growth of the step adds about 1.6 mV. With TRACK high, background tracking holds the level after READY while the converter runs (Tracking on the model); with TRACK low the code stays as searched, and a converter that needs ±1.5 mV over the whole range must then trim again after a large change of temperature.

Calibration
-----------

mira_cal runs on CLK at 10 MHz, and its cycles are counted from the first rising CLK edge after RST_N is released. RST_N is asserted asynchronously and released through two flip-flops. The coarse code is held at its nominal value of 32 and the fine code at its centre of 48, with the half-LSB cell off, for 32 cycles while the supply, bias and loop settle. COMP_ON rises in cycle 2 and keeps the comparator on through the search. A successive-approximation search then takes six coarse steps of 16 cycles each, from the MSB down. A coarse step sets its trial bit in cycle 0, asserts AZ in cycles 6 to 9 and fires LATCH in cycle 12, and cycle 15 clears the trial bit when COMP is high. The coarse search ends at the largest code whose VREFP lies below VREF_IN.

TRIM_HALF then adds half an LSB, and a fine search of five steps of 8 cycles sets the fine code, whose step is a sixteenth of the coarse step. Its trials cover codes 32 to 63, and the first is the centre code 48, which leaves VREFP where the coarse search put it. A fine step sets its trial bit and asserts AZ in cycles 0 and 1, fires LATCH in cycle 4 and clears the trial bit in cycle 7 when COMP is high. READY rises after the last fine decision, 170 cycles after reset is released, with VREFP less than one fine step below VREF_IN. With the wait for the first rising CLK edge, READY follows the release of RST_N by 17.0 to 17.1 us at 10 MHz (17.05 us in the system testbench), so RST_N must be released within 2.9 us of the start of the supply ramp for READY within 20 us. The system testbench releases RST_N 1 us after the end of its 1 us ramp, and no earlier release was simulated.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Phase
   * - 0 to 33
     - hold at coarse code 32 and fine code 48
   * - 34 to 129
     - coarse search
   * - 130 to 169
     - TRIM_HALF on, fine search
   * - 170 on
     - READY, tracking while TRACK is high

Each decision follows its LATCH by three cycles, because COMP passes two flip-flops.

.. list-table::
   :header-rows: 1

   * - Cycle of a coarse step or of tracking
     - Cycle of a fine step
     - Event
   * - 0
     - 0
     - trial bit set
   * - 6 to 9
     - 0, 1
     - AZ high, comparator stores its offsets
   * - 10, 11
     - 2, 3
     - preamp settles on VREFP against VREF_IN
   * - 12
     - 4
     - LATCH
   * - 14
     - 6
     - COMP through two flip-flops
   * - 15
     - 7
     - trial bit cleared if COMP is high, or in tracking the decision counted

After READY the fine code tracks VREFP while TRACK is high. TRACK passes two flip-flops, and tracking repeats the coarse step's rhythm of 16 cycles, with no trial bit, from cycle 0 at READY or two cycles after TRACK rises. A decision with COMP high counts down and one with COMP low counts up. When the count reaches four either way, the fine code moves one step the same way and the count is cleared, so the fine code moves at most once in 64 cycles. With a steady VREFP it alternates between the two codes on either side of VREF_IN, four decisions on each. The coarse code and TRIM_HALF never move after the search. The fine code stops at 0 and at 95, and only a new search brings it back from there.

With TRACK low after READY, the fine code is held, AZ and LATCH stay low, the count and the rhythm are cleared and COMP_ON is low, which turns the comparator off. A decision whose LATCH has fired is dropped when TRACK falls before it is taken. The comparator has six cycles to wake before AZ when TRACK rises again. TRACK is ignored during the search, and a reset during tracking drops READY and starts the search again.

.. image:: mira_calibration.png

The plot shows VREFP against VREF_IN through the supply ramp, the hold, the six coarse and five fine steps, then 20 conversions after READY (system testbench, typical corner, extracted core, `make plots` run on 7c808b0).

Kick recovery
-------------

Every bit window draws the charge of the CDAC groups that switch in it, 0.65 pC for the worst conversion (codes 510 to 513) at typical. The decap takes the charge at once and the main follower returns it within the window, so VREFP at the end of each window stays within 0.8 mV of its quiet level. Back-to-back conversions leave a standing droop of about 0.17 mV at typical (load shift, system testbench).

.. image:: mira_kick.png

The plot shows VREFP over 12 back-to-back conversions at 10 MS/s and its value at the end of every bit window at slow_hot, the corner with the largest deviation (kick testbench, extracted core, `make plots` runs on 850529b).

Verilog-A model
---------------

ip/mira_model.va describes VREFP as the CDAC sees it, and `make model` compiles it with OpenVAF. The replica loop sets the level VREF_IN + offset + lsb (code - 32 + TRIM_HALF/2) + fine_lsb (fine - 48) through a first-order lag of tau_loop, where fine counts sixteen for each FINE_SEG line and one for each FINE_DIV line, and a share of every VREFP step (coupling) reaches the follower's gate through its capacitance until the loop removes it. The follower returns charge with its gm, and the decap is cdecap in series with rdecap. Its noise is a white and a flicker current at VREFP for .noise, and a seeded voltage at the vnoise input for transient runs, because the model's own noise sources are silent in a transient. The model is continuous in time and uses no event functions.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vrefp, vrefn
     - inout
     - output and its return
   * - vref_in
     - input
     - reference level
   * - trim0 to trim5, trim_half
     - input
     - trim code and half-LSB cell, logic levels of vlogic (1.2 V)
   * - fine_seg0 to fine_seg4, fine_div0 to fine_div14
     - input
     - fine code's thermometer lines, logic levels of vlogic
   * - vnoise
     - input
     - transient noise voltage added at the follower's gate, tied to zero when unused

The model testbench takes every parameter from block runs of the transistors at its own corner: the output impedance and the gate's share of VREFP with the loop closed, the loop's response to VREF_IN, .noise of VREFP, and operating points at codes 16, 32 and 48 and along a six-step search. It then drives the model with the CDAC current recorded on the transistors through the 12 conversions of the kick pattern and compares the settling error at the end of the MSB window, the second window of the first conversion, and the signed bit-window deviation over the whole pattern: VREFP at the end of the bit window of largest magnitude less the quiet level, sign kept, as ``|model - transistors| / |transistors|`` (pattern_error_pct). The figures below come from the model testbench of `bash .ci/run` on 33706b9, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - gm (mS)
     - 32.02
     - 36.09
     - 25.09
     - 25.96
   * - tau_loop (ns)
     - 37.4
     - 31.8
     - 46.0
     - 47.6
   * - coupling (%)
     - 21.5
     - 22.5
     - 21.1
     - 20.8
   * - cdecap (nF)
     - 2.109
     - 2.044
     - 1.996
     - 2.175
   * - rdecap (ohm)
     - 0.103
     - 0.103
     - 0.103
     - 0.103
   * - offset at code 32 (mV)
     - 0.064
     - -0.017
     - 0.003
     - 0.268
   * - lsb (mV)
     - 0.996
     - 0.974
     - 1.161
     - 1.048
   * - fine_lsb (uV)
     - 62.2
     - 60.8
     - 72.5
     - 65.5
   * - VREFP noise, transistors and model's .noise (mV rms)
     - 0.0318
     - 0.0285
     - 0.0378
     - 0.0356
   * - MSB settling error, transistors and model (mV)
     - 0.1256 and 0.1258
     - 0.1373 and 0.1376
     - 0.1451 and 0.1453
     - 0.1153 and 0.1154
   * - msb_error_pct (limit 25% at typical)
     - 0.174
     - 0.229
     - 0.140
     - 0.085
   * - Signed bit-window deviation over the kick pattern, transistors and model (mV)
     - -0.2797 and -0.2827
     - -0.2834 and -0.2857
     - -0.3710 and -0.3747
     - -0.2954 and -0.3011
   * - pattern_error_pct (limit 25% at every corner)
     - 1.09
     - 0.79
     - 1.01
     - 1.92
   * - Largest difference at any bit-window end of the pattern, in percent of the transistors' signed deviation (reported)
     - 2.76
     - 1.59
     - 1.69
     - 4.12
   * - Bit-window deviation of the model, 200 conversions (limit 0.8 mV)
     - 0.281
     - 0.285
     - 0.372
     - 0.297

In the test of the measurement (tests/test_measure.py, test_pattern_agreement_needs_the_follower), a follower with half the gm and a decap with no follower at all both fail the 25% limit of pattern_error_pct, the second by over 100%; the comparison at the end of the MSB window alone had moved by 4% for half the gm.

.. image:: mira_model.png

The left plot shows VREFP through the first conversion on the transistors and on the model driven by the same CDAC current, with the end of the MSB window dotted. The right plot shows the output impedance with the loop closed and the model's (model testbench, typical corner, `make plots` runs on 850529b).

ENOB on the model
-----------------

The enob testbench lets the model, with its parameters from block runs at the corner, drive an ideal 10-bit charge-redistribution CDAC with XSPICE SAR logic and a bench comparator. Every gate and bridge has its own delays. A sine near full scale at 511 cycles in 1,024 conversions, at 10 MS/s, gives the spectrum below. At typical it reached 9.90 bits (SINAD 61.36 dB, SFDR 76.9 dB, enob testbench of `bash .ci/run` on 33706b9), against 9.92 bits for an ideal quantiser at the same input level and a stretch goal of 9.5 bits.

.. image:: mira_spectrum.png

Tracking on the model
---------------------

The track testbench runs background tracking on the Verilog-A model across the whole temperature range, for a record too long for the transistors. Its cards come from block runs of the transistors at -40 C and at 125 C at the corner's process and supplies, and 10 mV is added to the offset at both ends, an error before trim of about ten coarse codes. mira_cal runs through d_cosim, and a bench comparator takes the sign of VREFP - VREF_IN when LATCH rises. The power-up search runs with the CDAC idle on the levels of one end. At 18 us, after READY, the level changes to the other end's and TRACK rises, and 3,000 conversions follow at 10 MS/s, each drawing the bench CDAC's charge for the codes of the system pattern. LATCH rises 50 ns into every conversion, near the deepest point of its droop, so tracking holds that instant at VREF_IN and the mean a conversion settles about 0.1 mV above it. The record runs once in each direction. The figures below are model figures, from the track testbench of `bash .ci/run` on 33706b9, whose block runs take the core as its extracted layout. slow_cold runs the same two records as slow_hot, since both ends of the range are run at the corner's process and supplies.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - typical
     - slow_hot
     - fast_hot
     - Limit
   * - Coarse step at -40 C and at 125 C (mV)
     - 0.924 and 1.105
     - 0.974 and 1.161
     - 0.873 and 1.048
     -
   * - Fine step at -40 C and at 125 C (uV)
     - 57.7 and 69.0
     - 60.8 and 72.4
     - 54.5 and 65.4
     -
   * - Coarse and fine code searched at -40 C, and VREFP's step at the handover to 125 C
     - 21 and 42, -1.89 mV
     - 21 and 52, -1.90 mV
     - 20 and 46, -1.86 mV
     -
   * - Coarse and fine code searched at 125 C, and VREFP's step at the handover to -40 C
     - 22 and 53, +1.58 mV
     - 23 and 46, +1.59 mV
     - 22 and 43, +1.55 mV
     -
   * - Conversions from the handover until the mean a conversion stays within ±0.5 mV, searched cold and searched hot
     - 1,538 and 1,073
     - 1,531 and 1,017
     - 1,666 and 1,153
     - reported
   * - Mean of VREFP - VREF_IN over the last 100 conversions, searched cold and searched hot (mV)
     - +0.114 and +0.070
     - +0.135 and +0.091
     - +0.064 and +0.105
     - ±0.5 mV
   * - Fine code at the end, and its peak-to-peak over the last 500 conversions
     - 75 and 30, 1
     - 83 and 24, 1
     - 80 and 20, 1
     - at most 2

The fine code moves one step in 64 cycles at most, so a step of 1.9 mV at the handover takes about 1,500 conversions to come within 0.5 mV, and in the last 500 conversions the code alternates between two neighbours. TRACK_LIMIT stayed low in every record. With the counting direction slipped (tests/faults/track_direction.patch, in the faults check of the same CI run), the fine code ran to 0 and to 95 at typical with TRACK_LIMIT high, and the mean read -5.03, -5.46 and -5.11 mV at typical, slow_hot and fast_hot.

.. image:: mira_tracking.png

The plot shows VREFP's mean a conversion and the fine code from the handover, in both directions (track testbench, typical corner, cards from block runs with the core extracted, `make plots` runs on 850529b).

Calibration logic
-----------------

mira_cal is synthesisable SystemVerilog. Its testbenches run without a corner.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Testbench
   * - 50 cases around the model through d_cosim: 43 calibrations (errors over the trim range in both directions, both sides of the 15 to 16, 31 to 32 and 47 to 48 carries, and one LSB in 0.1 LSB steps) with the final code, the fine code, the residual, TRIM_HALF, AZ, LATCH and READY checked, and seven tracking cases (a drift of one fine step and of a quarter step, a swing inside the count, both ends of the fine range with TRACK_LIMIT and a reset at the top, and TRACK toggled during the search, during tracking and between decisions)
     - 0 failures
     - logic
   * - Reset asserted at 30 seeded times in the hold, the coarse and the fine search, tracking with TRACK high and low, TRACK toggled, at a fine-code step and at both ends of the fine range, with every output checked for unknown values and the search for a restart from code 32 with READY low
     - 0 failures in 268 checks
     - reset (Icarus)
   * - Stock OpenROAD flow (ihp-sg13g2), 10 MHz, slow and fast Liberty with a 5% derate
     - 0 routing violations, 0 max slew, 0 max capacitance and 0 max fanout violations at either corner, setup slack 79.18 ns (slow), hold slack 0.102 ns (fast)
     - flow

The flow places 60 flip-flops on a die of 171 um by 171 um (7,368 um2 of cells, 41% of the core). Both corners are timed on the flow's one extracted parasitics file. The figures come from the logic, reset and flow testbenches of `bash .ci/run` on 33706b9.

Layout
------

mira_core, the followers, sinks, trim and fine DACs and mid-scale source, is drawn in Magic as a common-centroid array of 49,974 um2, clean in the kit's DRC deck and matched to its schematic in LVS (signoff/core.toml). The follower row stands in one deep n-well on AVDD, with an isolated p-well island for every unit tied to that unit's source and n-well strips between them, so every unit has the same surroundings. The replica is sensed at the point of its spine where each main unit meets the VREFP bus, a TopMetal1 bar ties the sinks' AVSS strap at both ends and beside every unit, and dummy rows end the trim array above and below. The other blocks are simulated as schematics.

.. image:: mira_core_layout.png
