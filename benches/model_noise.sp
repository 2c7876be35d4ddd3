MIRA model noise from .noise and from its seeded transient source
.include model_card.inc
.include model_noise_source.inc

nvrefp vrefp vrefn vref_in trim0 trim1 trim2 trim3 trim4 trim5 trim_half vnoise mira_vrefp
vref vref_in 0 dc 1.0 ac 0
rvrefn vrefn 0 0.1 noisy=0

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
noise v(vrefp,vrefn) vref dec 20 1k 1g
* the spectrum is the plot before the integrated noise
setplot previous
wrdata model_noise.txt onoise_spectrum
save v(vrefp)
tran 2n @STOP@ 0 2n
wrdata noise_vrefp.txt v(vrefp)
.endc
.end
