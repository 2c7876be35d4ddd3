.subckt mira_decap vrefp vrefn avss

* four quadrants of 500 pF of hv nmos in inversion at 1 V
* 4 um gates keep the channel's distributed rc near 0.2 ns
xq1 vrefn q1 vrefn avss sg13_hv_nmos w=10u l=4u ng=1 m=3125
xq2 vrefn q2 vrefn avss sg13_hv_nmos w=10u l=4u ng=1 m=3125
xq3 vrefn q3 vrefn avss sg13_hv_nmos w=10u l=4u ng=1 m=3125
xq4 vrefn q4 vrefn avss sg13_hv_nmos w=10u l=4u ng=1 m=3125

* wiring estimate, quadrant straps and the vrefp route
rw1 vrefp q1 0.4
rw2 vrefp q2 0.4
rw3 vrefp q3 0.4
rw4 vrefp q4 0.4
cw vrefp avss 1p
.ends mira_decap
