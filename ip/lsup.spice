.subckt mira_lsup dvdd avdd avss in out outb

* input inversion on dvdd
xin inb in avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ standard cell strength
xip inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 $ standard cell strength

* cross-coupled core
xnp x in avss avss sg13_hv_nmos w=4u l=0.45u ng=2 $ wide, only dvdd on its gate
xnn y inb avss avss sg13_hv_nmos w=4u l=0.45u ng=2 $ wide, only dvdd on its gate
xpp x y avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 $ long and weak so 1.08 v gates win at 3.6 v
xpn y x avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 $ long and weak so 1.08 v gates win at 3.6 v

* output drivers
xop out x avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ drives the switch and latch gates
xon out x avss avss sg13_hv_nmos w=1u l=0.45u ng=1 $ drives the switch and latch gates
xobp outb y avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ drives the switch and latch gates
xobn outb y avss avss sg13_hv_nmos w=1u l=0.45u ng=1 $ drives the switch and latch gates

.ends mira_lsup
