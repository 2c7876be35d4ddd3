MIRA reference buffer
=====================

MIRA drives the reference of a 10-bit, 10 MS/s SAR ADC on IHP SG13G2. It holds VREFP at the level of VREF_IN (1.0 V) against the charge that the CDAC draws in every bit window, trims its own DC error at power-up and raises READY when VREFP is ready for conversion. The output stage is an open-loop source follower whose gate is set by a replica loop, so VREFP recovers from a kick through the follower's gm + gmb and 2 nF of decoupling, not through a feedback amplifier.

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
     - every hv block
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
     - decap and CDAC return
   * - TRIM[5:0], TRIM_HALF, AZ, LATCH
     - input
     - DVDD
     - from mira_cal
   * - COMP
     - output
     - DVDD
     - comparator decision to mira_cal, high when VREFP is above VREF_IN
   * - CLK, RST_N
     - input
     - DVDD
     - mira_cal
   * - READY
     - output
     - DVDD
     - high once the trim is done

Calibration
-----------

mira_cal runs on CLK at 10 MHz. RST_N is asserted asynchronously and released through two flip-flops. The code is held at its nominal value of 32, with the half-LSB cell off, for 32 cycles while the supply, bias and loop settle. A successive-approximation search then takes six steps of 16 cycles each, from the MSB down. A step sets its trial bit in cycle 0, asserts AZ in cycles 6 to 9 and fires LATCH in cycle 12, and cycle 15 clears the trial bit when COMP is high. The search ends at the largest code whose VREFP lies below VREF_IN, and TRIM_HALF then adds half an LSB, which centres the residual on zero. READY rises 16 cycles later, 146 cycles after reset is released.

.. list-table::
   :header-rows: 1

   * - Cycle of a step
     - Event
   * - 0
     - trial bit set
   * - 6 to 9
     - AZ high, comparator stores its offsets
   * - 10, 11
     - preamp settles on VREFP against VREF_IN
   * - 12
     - LATCH
   * - 14
     - COMP through two flip-flops
   * - 15
     - trial bit cleared if COMP is high

.. image:: mira_calibration.png

The plot shows VREFP against VREF_IN through the supply ramp, the hold and the six steps, then 20 conversions after READY (system testbench, typical corner, extracted core, `make plots`).

Kick recovery
-------------

Every bit window draws the charge of the CDAC groups that switch in it, 0.65 pC for the worst conversion (codes 510 to 513) at typical. The decap takes the charge at once and the main follower returns it within the window, so VREFP at the end of each window stays within 0.8 mV of its quiet level. Back-to-back conversions leave a standing droop of about 0.15 mV.

.. image:: mira_kick.png

The plot shows VREFP over 12 back-to-back conversions at 10 MS/s and its value at the end of every bit window (kick testbench, typical corner, extracted core, `make plots`).
