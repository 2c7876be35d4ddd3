.subckt mira_ota avdd avss vrefn vbp vcp vbn vcn inp inm out

* reference node held against the input pair, whose drain overlap ties vref_in to
* folding nodes that ride on avss
xcin inp vrefn cap_cmim w=58u l=58u ; 5 pf, with the bandgap's 10 kohm a pole near 3 MHz

* tail, 50 uA
xt1 tt vbp avdd avdd sg13_hv_pmos w=40u l=2u ng=4
xt2 tail vcp tt avdd sg13_hv_pmos w=40u l=1u ng=4

* input pair, 25 uA each, wide for gm/id near 15 and low flicker
xi1 f1 inp tail tail sg13_hv_pmos w=160u l=1u ng=8
xi2 f2 inm tail tail sg13_hv_pmos w=160u l=1u ng=8

* folding sinks, 50 uA each
xs1 f1 vbn avss avss sg13_hv_nmos w=20u l=2u ng=2
xs2 f2 vbn avss avss sg13_hv_nmos w=20u l=2u ng=2

* folded cascodes, 25 uA each
xc1 o1 vcn f1 avss sg13_hv_nmos w=5u l=1u ng=1
xc2 out vcn f2 avss sg13_hv_nmos w=5u l=1u ng=1

* low-voltage cascode load
xl1 p1 o1 avdd avdd sg13_hv_pmos w=20u l=2u ng=2
xl2 p2 o1 avdd avdd sg13_hv_pmos w=20u l=2u ng=2
xlc1 o1 vcp p1 avdd sg13_hv_pmos w=20u l=1u ng=2
xlc2 out vcp p2 avdd sg13_hv_pmos w=20u l=1u ng=2

* loop compensation, 10 pF of hv nmos in inversion at 1.8 V
* its channel returns to vrefn: on avss, g and so vrefp follow avss above the loop's crossing
xcg vrefn out vrefn avss sg13_hv_nmos w=10u l=10u ng=1 m=24 ; with the main gate's own load, ugb near 4 MHz and 80 deg

* wire estimate
cwout out avss 100f
.ends mira_ota
