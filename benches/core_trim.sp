MIRA core trim and fine steps and main-to-replica offset, g driven from a bench source
.include ip/bias.spice
.include benches/fixture.inc
.include benches/code.inc

xbias avdd 0 ibias vbp vcp vbn vcn vgn icomp mira_bias
xcore avdd 0 dvdd g vfb vrefp vgn vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14 mira_core

* the comparator's input diode on the bias block's spare branch
xicomp icomp icomp 0 0 sg13_hv_nmos w=2u l=2u ng=1

* nodes held only through off switches stall the operating point at slow_cold, as in the trim deck
.option rshunt=1e12

* g from a bench source through a kit resistor, swept through the level where vfb meets vref_in (1.0 V)
vg gsource 0 dc 1.8
xrgate gsource g 0 rppd w=1u l=10u b=0

.control
* the level at code 32 and fine code 48 is found first over the whole range in 10 mV steps,
* every level then from a sweep of 16 mV about it in 1 mV steps, which covers the fine
* code's reach of about 3 mV and a coarse step either way
dc vg 1.2 2.6 0.01
meas dc g_found find v(g) when v(vfb)=v(vref_in)
let low = g_found - 0.008
let high = g_found + 0.008
set low = "$&low"
set high = "$&high"

* codes change by alter on their sources, as a reset would reload the whole core;
* levels are measured from vref_in, as meas keeps seven digits and a fine step is 60 uV
setplot const
let on = @vc5[dc]
let coarse = vector(3)
let level = vector(96)
let k = 0
foreach c 32 31 33
  if $c = 31
    alter vc5 dc = 0
    alter vc4 dc = $&on
    alter vc3 dc = $&on
    alter vc2 dc = $&on
    alter vc1 dc = $&on
    alter vc0 dc = $&on
  end
  if $c = 33
    alter vc5 dc = $&on
    alter vc4 dc = 0
    alter vc3 dc = 0
    alter vc2 dc = 0
    alter vc1 dc = 0
  end
  dc vg $low $high 0.001
  let lift = (v(vrefp) - v(vref_in))*1000
  meas dc lift_at find lift when v(vfb)=v(vref_in)
  meas dc g_at find v(g) when v(vfb)=v(vref_in)
  set found = "$&lift_at"
  set gate = "$&g_at"
  setplot const
  let coarse[k] = $found
  let k = k + 1
end
alter vc0 dc = 0

* fine codes at coarse code 32: both ends and each side of every segment handover
let level[48] = coarse[0]
foreach f 0 15 16 31 32 47 49 63 64 79 80 95
  let segments = floor($f/16)
  let count = $f - 16*segments
  foreach s 0 1 2 3 4
    let line = on*(segments gt $s)
    alter vfs$s dc = $&line
  end
  foreach d 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let line = on*(count gt $d)
    alter vfd$d dc = $&line
  end
  dc vg $low $high 0.001
  let lift = (v(vrefp) - v(vref_in))*1000
  meas dc lift_at find lift when v(vfb)=v(vref_in)
  set found = "$&lift_at"
  setplot const
  let level[$f] = $found
end

let offset_mv = coarse[0]
let trim_step_mv = (coarse[2] - coarse[1])/2
let fine_step_mv = (level[95] - level[0])/95
let handover = vector(6)
let handover[0] = level[16] - level[15]
let handover[1] = level[32] - level[31]
let handover[2] = level[48] - level[47]
let handover[3] = level[64] - level[63]
let handover[4] = level[80] - level[79]
let handover[5] = level[49] - level[48]
let fine_step_max_mv = vecmax(handover)
let fine_step_min_mv = vecmin(handover)
let fine_down_mv = level[48] - level[0]
let fine_up_mv = level[95] - level[48]
echo "offset_mv = $&offset_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "g_v = $gate"
echo "fine_step_mv = $&fine_step_mv"
echo "fine_step_max_mv = $&fine_step_max_mv"
echo "fine_step_min_mv = $&fine_step_min_mv"
echo "fine_down_mv = $&fine_down_mv"
echo "fine_up_mv = $&fine_up_mv"
.endc
.end
