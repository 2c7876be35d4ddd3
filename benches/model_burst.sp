MIRA model with the bench CDAC through a long burst of the worst-charge codes
.include model_card.inc
.include benches/cdac.spice
.include burst_pattern.inc
.param cdac_t0=0.3u

nvrefp vrefp vrefn vref_in trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14 vnoise mira_vrefp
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
* fine code at its centre, 48
vfs0 fine_seg0 0 dc {dvdd}
vfs1 fine_seg1 0 dc {dvdd}
vfs2 fine_seg2 0 dc {dvdd}
vfs3 fine_seg3 0 dc 0
vfs4 fine_seg4 0 dc 0
vfd0 fine_div0 0 dc 0
vfd1 fine_div1 0 dc 0
vfd2 fine_div2 0 dc 0
vfd3 fine_div3 0 dc 0
vfd4 fine_div4 0 dc 0
vfd5 fine_div5 0 dc 0
vfd6 fine_div6 0 dc 0
vfd7 fine_div7 0 dc 0
vfd8 fine_div8 0 dc 0
vfd9 fine_div9 0 dc 0
vfd10 fine_div10 0 dc 0
vfd11 fine_div11 0 dc 0
vfd12 fine_div12 0 dc 0
vfd13 fine_div13 0 dc 0
vfd14 fine_div14 0 dc 0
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
