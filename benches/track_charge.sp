MIRA bench CDAC drawing the charge of the system pattern from an ideal VREFP, for the tracking record
* benches/track.py writes track_pattern.inc, the system pattern with its first code again at the end
.include benches/cdac.spice
.include track_pattern.inc
.param cdac_t0=0.1u

vrefp vrefp 0 dc 1.0
xcdac vrefp 0 cdac_vinp cdac_vinn cdac_samp cdac_d1p cdac_d2p cdac_d3p cdac_d4p cdac_d5p cdac_d6p cdac_d7p cdac_d8p cdac_d9p cdac_d1n cdac_d2n cdac_d3n cdac_d4n cdac_d5n cdac_d6n cdac_d7n cdac_d8n cdac_d9n mira_cdac
* the charge integral reads low with gear, and a maximum step of 2 ns keeps the mean charge
* a conversion within 0.01% of a run at 0.5 ns
.option method=trap

.control
save i(v.xcdac.vam)
tran 0.1n @STOP@ 0 2n
wrdata track_charge.txt i(v.xcdac.vam)
.endc
.end
