MIRA model driven by the CDAC current of the transistor kick
.include model_card.inc
.include model_current.inc

nvrefp vrefp vrefn vref_in trim0 trim1 trim2 trim3 trim4 trim5 trim_half vnoise mira_vrefp
vref vref_in 0 dc 1.0
rvrefn vrefn 0 0.1
vnoise vnoise 0 dc 0

* nominal code
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc {dvdd}
vtrimh trim_half 0 dc 0
.option method=trap

.control
pre_osdi @MIRA_MODEL_OSDI@
save v(vrefp)
tran 0.1n @STOP@ 0 0.1n
wrdata response.txt v(vrefp)
.endc
.end
