MIRA level at the nominal code and the trim step at both ends of the temperature range
.include ip/mira.spice
.include benches/fixture.inc
.include benches/code.inc
.include benches/idle.inc
.option rshunt=1e12

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ comp_on az latch comp mira

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1u 0
* code 32 puts dvdd on bit 5 alone
let dvddlevel = @vc5[dc]
set dvddlevel = "$&dvddlevel"
setplot const
let level = vector(4)
let error = vector(4)
let k = 0
foreach t -40 125
  option temp=$t
  foreach c 32 48
    setplot const
    let b4 = (floor($c/16) - 2*floor($c/32))*$dvddlevel
    let b5 = floor($c/32)*$dvddlevel
    alter vc4 dc = $&b4
    alter vc5 dc = $&b5
    let settled = 0
    op
    echo "drift: code $c at $t C"
    let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m
    if settled = 0
      echo "drift: operating point failed at code $c and $t C"
      quit 1
    end
    * differences taken in the operating point's plot keep their digits
    let found = v(vrefp)
    let offset = (v(vrefp) - v(vref_in))*1000
    set found = "$&found"
    set offset = "$&offset"
    setplot const
    let level[k] = $found
    let error[k] = $offset
    let k = k + 1
  end
end

* a level far from 1 V is a failed operating point, so no figure is printed
if vecmin(level) < 0.9
  echo "drift: operating point failed"
  quit 1
end
if vecmax(level) > 1.1
  echo "drift: operating point failed"
  quit 1
end
let error_cold = error[0]
let error_hot = error[2]
let drift = error_hot - error_cold
let step_cold = (error[1] - error[0])/16
let step_hot = (error[3] - error[2])/16
let step_drift = (step_hot/step_cold - 1)*100
echo "error_code32_cold_mv = $&error_cold"
echo "error_code32_hot_mv = $&error_hot"
echo "drift_code32_mv = $&drift"
echo "step_cold_mv = $&step_cold"
echo "step_hot_mv = $&step_hot"
echo "step_drift_pct = $&step_drift"
.endc
.end
