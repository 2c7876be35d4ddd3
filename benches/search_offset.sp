MIRA trim search with an offset in series with the OTA input
.include benches/fixture.inc
.include benches/search.inc

* gear with reltol=1e-4 because looser settings stopped with "timestep too small" in
* latch decisions of some mismatch seeds; benches/search.py adds KLU to each run and runs
* again with the default solver where KLU fails, as it did at the first operating point
* of some seeds on a singular matrix
.option rshunt=1e12 method=gear reltol=1e-4

* offset at the OTA input, set by --balance in benches/search.py or --offset in benches/drift.py
voffset ota_inp vref_in dc 0

xbias avdd 0 ibias vbp vcp vbn vcn vgn icomp mira_bias
xota avdd 0 vrefn vbp vcp vbn vcn ota_inp vfb g mira_ota
xcore avdd 0 dvdd g vfb vrefp vgn vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14 mira_core
xdecap vrefp vrefn 0 avdd mira_decap
xlsaz dvdd avdd 0 az azh azhb mira_lsup
xlslatch dvdd avdd 0 latch latchh latchhb mira_lsup
xlson dvdd avdd 0 comp_on compon componb mira_lsup
xcomp avdd 0 vrefn icomp vrefp vref_in azh azhb latchh latchhb compon componb cout coutb mira_comp
xlsdn avdd dvdd 0 cout coutb comp mira_lsdn
