MIRA trim transfer curve: VREFP at every code with the replica loop closed
* the datasheet's plot of the trim DAC; trim.sp measures the reach and the end steps in CI
.include ip/mira.spice
.include benches/fixture.inc
.include benches/code.inc
.include benches/idle.inc
* keeps the cold operating points from stalling on nodes held only by off devices
.option rshunt=1e12

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ comp_on az latch comp mira

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1u 0
setplot const
let settled = 0
op
let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m
if settled = 0
  echo "trimcurve: operating point failed at the nominal code"
  quit 1
end
set dvddlevel = "$&v(dvdd)"

setplot new
set curveplot = $curplot
let level = vector(64)
let code = vector(64)
let c = 0
while c < 64
  * code sources altered in place
  let b0 = (c - 2*floor(c/2))*$dvddlevel
  let b1 = (floor(c/2) - 2*floor(c/4))*$dvddlevel
  let b2 = (floor(c/4) - 2*floor(c/8))*$dvddlevel
  let b3 = (floor(c/8) - 2*floor(c/16))*$dvddlevel
  let b4 = (floor(c/16) - 2*floor(c/32))*$dvddlevel
  let b5 = floor(c/32)*$dvddlevel
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  set codenow = "$&c"
  op
  let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m
  if settled = 0
    echo "trimcurve: operating point failed at code $codenow"
    quit 1
  end
  set found = "$&v(vrefp)"
  setplot $curveplot
  let level[c] = $found
  let code[c] = c
  let c = c + 1
end

setplot $curveplot
setscale code
wrdata trim_curve.txt level
let step = (level[1,63] - level[0,62])*1000
let lsb_max = vecmax(step)
let lsb_min = vecmin(step)
echo "lsb_max_mv = $&lsb_max"
echo "lsb_min_mv = $&lsb_min"
.endc
.end
