.subckt mira_decap vrefp vrefn avss avdd

* four quadrants of 500 pF of hv nmos in inversion at 1 V
* 4 um gates keep the channel's distributed rc near 0.2 ns
* each quadrant's p-well sits on vrefn in a deep n-well on avdd, since on the substrate
* its gate-to-bulk capacitance couples avss onto vrefp above about 30 MHz
xq1 vrefn q1 vrefn vrefn sg13_hv_nmos w=10u l=4u ng=1 m=3125
xq2 vrefn q2 vrefn vrefn sg13_hv_nmos w=10u l=4u ng=1 m=3125
xq3 vrefn q3 vrefn vrefn sg13_hv_nmos w=10u l=4u ng=1 m=3125
xq4 vrefn q4 vrefn vrefn sg13_hv_nmos w=10u l=4u ng=1 m=3125
xw1 vrefn avdd avss isolbox w=400u l=400u ; a quadrant's 3125 gates with their diffusions
xw2 vrefn avdd avss isolbox w=400u l=400u
xw3 vrefn avdd avss isolbox w=400u l=400u
xw4 vrefn avdd avss isolbox w=400u l=400u

* wiring estimate, quadrant straps and the vrefp route
rw1 vrefp q1 0.4
rw2 vrefp q2 0.4
rw3 vrefp q3 0.4
rw4 vrefp q4 0.4
cw vrefp avss 1p
.ends mira_decap
