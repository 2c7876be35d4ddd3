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
  At slow_cold the trim testbench's operating point at code 0 failed, ngspice went on, and the reach read 999 mV. The testbench now quits with an error when a level lies outside 0.9 to 1.1 V, so the run fails instead. The operating point itself still stops with "timestep too small" at slow_cold in the trim and loop testbenches, which is listed in signoff/pending. The development sweep of all 64 codes at slow_cold, which alters the sources without a reset, converged and gave 29.4 and 27.9 mV.
