.subckt mira avdd avss dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ comp_on az latch comp

* replica loop and output stage
xbias avdd avss ibias vbp vcp vbn vcn vgn icomp mira_bias
xota avdd avss vrefn vbp vcp vbn vcn vref_in vfb g mira_ota
xcore avdd avss dvdd g vfb vrefp vgn vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14 mira_core
xdecap vrefp vrefn avss avdd mira_decap

* trim comparator
xlsaz dvdd avdd avss az azh azhb mira_lsup
xlslatch dvdd avdd avss latch latchh latchhb mira_lsup
xlson dvdd avdd avss comp_on compon componb mira_lsup
xcomp avdd avss vrefn icomp vrefp vref_in azh azhb latchh latchhb compon componb cout coutb mira_comp
xlsdn avdd dvdd avss cout coutb comp mira_lsdn
.ends mira
