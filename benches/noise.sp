MIRA VREFP noise from 1 kHz to 1 GHz with the comparator idle
.include ip/mira.spice
.include benches/fixture.inc
.include benches/code.inc
.include benches/idle.inc

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half az latch comp mira

.control
op
noise v(vrefp,vrefn) vbandgap dec 20 1k 1g
* noise density of VREFP for the datasheet plot
wrdata noise_density.txt noise1.onoise_spectrum
setplot noise2
let total_mv = onoise_total*1000
echo "vrefp_noise_mv = $&total_mv"
.endc
.end
