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
xcore avdd 0 dvdd g vfb vrefp vgn vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 trim_half mira_core
xdecap vrefp vrefn 0 avdd mira_decap
xlsaz dvdd avdd 0 az azh azhb mira_lsup
xlslatch dvdd avdd 0 latch latchh latchhb mira_lsup
xcomp avdd 0 vrefn icomp vrefp vref_in azh azhb latchh latchhb cout coutb mira_comp
xlsdn avdd dvdd 0 cout coutb comp mira_lsdn
