MIRA replica loop gain by Tian's method at the OTA's feedback input
.include benches/fixture.inc
.include benches/code.inc
.include benches/idle.inc

* replica loop with its probe between vfb and the OTA's inverting input
xbias avdd 0 ibias vbp vcp vbn vcn vgn icomp mira_bias
xota avdd 0 vrefn vbp vcp vbn vcn vref_in probe g mira_ota
xcore avdd 0 dvdd g vfb vrefp vgn vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14 mira_core
xdecap vrefp vrefn 0 avdd mira_decap
xcomp avdd 0 vrefn icomp vrefp vref_in azh azhb latchh latchhb avdd 0 cout coutb mira_comp
xlsaz dvdd avdd 0 az azh azhb mira_lsup
xlslatch dvdd avdd 0 latch latchh latchhb mira_lsup
xlsdn avdd dvdd 0 cout coutb comp mira_lsdn
vinj probe vfb dc 0 ac 1
iinj 0 vfb dc 0 ac 0

* nodes held only by off devices (the comparator's storage nodes, the trim
* cells' off switches) make the cold operating point take a minute of gmin
* stepping, and 1 Tohm at every node brings it to a few seconds
.option rshunt=1e12

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1u 0

* operating point
setplot const
let settled = 0
op
let settled = abs(v(vfb) - v(vref_in)) lt 1m and abs(v(vrefp) - 1) lt 0.1
if settled = 0
  echo "loop: operating point failed"
  quit 1
end

* voltage injection
setplot const
let swept = 0
ac dec 20 1k 1g
let swept = length(frequency) eq 121
if swept = 0
  echo "loop: operating point failed"
  quit 1
end
let tv = -v(vfb)/v(probe)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
setplot const
let swept = 0
ac dec 20 1k 1g
let swept = length(frequency) eq 121
if swept = 0
  echo "loop: operating point failed"
  quit 1
end
let ti = (1 + i(vinj))/(-i(vinj))

* middlebrook's combination of the two
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain = db(loop)
let phase = 180*cph(loop)/pi
* loop gain and phase for the datasheet plot
wrdata loop_gain.txt gain phase
meas ac ugb_hz when gain=0
meas ac phase_ugb find phase when gain=0
meas ac gain_1khz_db find gain at=1k
let pm = 180 + phase_ugb
echo "phase_margin_deg = $&pm"
let ugb_mhz = ugb_hz/1e6
echo "ugb_mhz = $&ugb_mhz"
.endc
.end
