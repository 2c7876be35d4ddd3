MIRA VREFP noise from 1 kHz to 1 GHz with the comparator idle
.include ip/mira.spice
.include benches/fixture.inc
.include benches/code.inc
.include benches/idle.inc

* rshunt keeps the gmin stepping of the operating point short: without it, the two
* operating points at slow_cold took 298 s against 16 s at typical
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
  echo "noise: operating point failed"
  quit 1
end
noise v(vrefp,vrefn) vbandgap dec 20 1k 1g
* noise density of VREFP for the datasheet plot
wrdata noise_density.txt noise1.onoise_spectrum
setplot noise2
let total_mv = onoise_total*1000
echo "vrefp_noise_mv = $&total_mv"
.endc
.end
