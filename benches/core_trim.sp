MIRA core trim step and main-to-replica offset, g driven from a bench source
.include ip/bias.spice
.include benches/fixture.inc
.include benches/code.inc

xbias avdd 0 ibias vbp vcp vbn vcn vgn icomp mira_bias
xcore avdd 0 dvdd g vfb vrefp vgn vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14 mira_core

* the comparator's input diode on the bias block's spare branch
xicomp icomp icomp 0 0 sg13_hv_nmos w=2u l=2u ng=1

* g from a bench source through a kit resistor, swept through the level where vfb meets vref_in (1.0 V)
vg gsource 0 dc 1.8
xrgate gsource g 0 rppd w=1u l=10u b=0

.control
set codes = ( 31 32 33 )
setplot const
let level = vector(3)
let k = 0
foreach c $codes
  alterparam code = $c
  reset
  dc vg 1.2 2.6 0.002
  meas dc vrefp_at find v(vrefp) when v(vfb)=v(vref_in)
  meas dc g_at find v(g) when v(vfb)=v(vref_in)
  let reference_at = v(vref_in)[0]
  set found = "$&vrefp_at"
  set gate = "$&g_at"
  set reference = "$&reference_at"
  setplot const
  let level[k] = $found
  let k = k + 1
end
let offset_mv = (level[1] - $reference)*1000
let trim_step_mv = (level[2] - level[0])*500
echo "offset_mv = $&offset_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "g_v = $gate"
.endc
.end
