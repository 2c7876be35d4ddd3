MIRA error before trim at code 32, with the CDAC idle, for the core's wiring
* run by `make wiring` through doc/wiring.toml, where the core is extracted with
* its wires' resistance; the capacitance-only extraction of CI has no IR drop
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
op
let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m
if settled = 0
  echo "wiring: operating point failed"
  quit 1
end
let error = (v(vrefp) - v(vref_in))*1000
let vfb_error = (v(xmira.vfb) - v(vref_in))*1000
echo "error_before_trim_mv = $&error"
echo "vfb_error_mv = $&vfb_error"
.endc
.end
