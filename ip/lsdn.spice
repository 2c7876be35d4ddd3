.subckt mira_lsdn avdd dvdd avss inp inn out

* pull-downs with avdd gates
xnp a inp avss avss sg13_hv_nmos w=1u l=0.45u ng=1 $ full avdd drive, only dvdd on the drain
xnn b inn avss avss sg13_hv_nmos w=1u l=0.45u ng=1 $ full avdd drive, only dvdd on the drain

* cross-coupled loads on dvdd
xpa a b dvdd dvdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ weak so the pull-downs always win
xpb b a dvdd dvdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ weak so the pull-downs always win

* output driver
xon out a avss avss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ inverter of standard cell size
xop out a dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ inverter of standard cell size

.ends mira_lsdn
