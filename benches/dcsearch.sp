MIRA trim search as one transient under mira_cal, then the settled level of each trial code
.include ip/mira.spice
.include benches/fixture.inc
.include benches/search.inc

* gear with reltol=1e-4 because looser settings stopped with "timestep too small" in
* latch decisions of some mismatch seeds; benches/search.py adds KLU to each run and runs
* again with the default solver where KLU fails, as it did at the first operating point
* of some seeds on a singular matrix
.option rshunt=1e12 method=gear reltol=1e-4

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ comp_on az latch comp mira
