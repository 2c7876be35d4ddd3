MIRA kick of the 12 conversions of the kick pattern from the operating point, the transistor side of the model check
.include ip/mira.spice
.include benches/cdac.spice
.include benches/fixture.inc
.include benches/code.inc
.include benches/idle.inc
.include tests/cases/kick_pattern.inc
.include benches/hold.inc
.param cdac_t0=0.3u

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ comp_on az latch comp mira
xcdac vrefp vrefn cdac_vinp cdac_vinn cdac_samp cdac_d1p cdac_d2p cdac_d3p cdac_d4p cdac_d5p cdac_d6p cdac_d7p cdac_d8p cdac_d9p cdac_d1n cdac_d2n cdac_d3n cdac_d4n cdac_d5n cdac_d6n cdac_d7n cdac_d8n cdac_d9n mira_cdac
* KLU factors the matrix in half the time of the default solver, for the same waveform
.option method=trap rshunt=1e12 klu

.control
save v(vrefp) i(v.xcdac.vam)
* trapezoidal integration at 0.5 ns, as in the kick testbench, to 10 ns after the
* last of the 12 conversions (0.3 us + 12 x 100 ns)
tran 0.1n 1.51u 0 0.5n
wrdata vrefp.txt v(vrefp)
wrdata icdac.txt i(v.xcdac.vam)
.endc
.end
