MIRA trim DAC reach with the replica loop closed
.include ip/mira.spice
.include benches/fixture.inc
.include benches/code.inc
.include benches/idle.inc
.option rshunt=1e12 klu

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ comp_on az latch comp mira

.control
* rshunt above keeps the cold operating points from stalling on nodes held only by off devices
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1u 0
setplot const
let settled = 0
op
let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m
if settled = 0
  echo "trim: operating point failed at the nominal code"
  quit 1
end
set dvddlevel = "$&v(dvdd)"
setplot const
let level = vector(5)
let k = 0
foreach c 0 1 32 62 63
  * code sources altered in place
  setplot const
  let b0 = ($c - 2*floor($c/2))*$dvddlevel
  let b1 = (floor($c/2) - 2*floor($c/4))*$dvddlevel
  let b2 = (floor($c/4) - 2*floor($c/8))*$dvddlevel
  let b3 = (floor($c/8) - 2*floor($c/16))*$dvddlevel
  let b4 = (floor($c/16) - 2*floor($c/32))*$dvddlevel
  let b5 = floor($c/32)*$dvddlevel
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  let settled = 0
  op
  let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m
  if settled = 0
    echo "trim: operating point failed at code $c"
    quit 1
  end
  set found = "$&v(vrefp)"
  setplot const
  let level[k] = $found
  let k = k + 1
end

* a level far from 1 V is a failed operating point, so no figure is printed
let lowest = vecmin(level)
let highest = vecmax(level)
if lowest < 0.9
  echo "trim: operating point failed"
  quit 1
end
if highest > 1.1
  echo "trim: operating point failed"
  quit 1
end
let reach_down = (level[2] - level[0])*1000
let reach_up = (level[4] - level[2])*1000
let lsb_low = (level[1] - level[0])*1000
let lsb_high = (level[4] - level[3])*1000
echo "reach_down_mv = $&reach_down"
echo "reach_up_mv = $&reach_up"
echo "lsb_low_mv = $&lsb_low"
echo "lsb_high_mv = $&lsb_high"
.endc
.end
