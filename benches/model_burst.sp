MIRA model with the bench CDAC through a long burst of the worst-charge codes
.include model_card.inc
.include benches/cdac.spice
.include burst_pattern.inc
.param cdac_t0=0.3u

nvrefp vrefp vrefn vref_in trim0 trim1 trim2 trim3 trim4 trim5 trim_half vnoise mira_vrefp
vref vref_in 0 dc 1.0
rvrefn vrefn 0 0.1
vnoise vnoise 0 dc 0
xcdac vrefp vrefn cdac_vinp cdac_vinn cdac_samp cdac_d1p cdac_d2p cdac_d3p cdac_d4p cdac_d5p cdac_d6p cdac_d7p cdac_d8p cdac_d9p cdac_d1n cdac_d2n cdac_d3n cdac_d4n cdac_d5n cdac_d6n cdac_d7n cdac_d8n cdac_d9n mira_cdac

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
* the CDAC's edges set most steps, and a maximum step of 2 ns keeps every window end
* within 0.5 uV of a run at 0.1 ns, as 0.5 ns does, in two thirds of its time
tran 0.1n @STOP@ 0 2n
wrdata burst.txt v(vrefp)
.endc
.end
