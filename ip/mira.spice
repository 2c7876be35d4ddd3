.subckt mira avdd avss dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half az latch comp

* replica loop and output stage
xbias avdd avss ibias vbp vcp vbn vcn vgn icomp mira_bias
xota avdd avss vrefn vbp vcp vbn vcn vref_in vfb g mira_ota
xcore avdd avss dvdd g vfb vrefp vgn vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 trim_half mira_core
xdecap vrefp vrefn avss avdd mira_decap

* trim comparator
xlsaz dvdd avdd avss az azh azhb mira_lsup
xlslatch dvdd avdd avss latch latchh latchhb mira_lsup
xcomp avdd avss vrefn icomp vrefp vref_in azh azhb latchh latchhb cout coutb mira_comp
xlsdn avdd dvdd avss cout coutb comp mira_lsdn
.ends mira
