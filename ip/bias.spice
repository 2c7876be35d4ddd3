.subckt mira_bias avdd avss ibias vbp vcp vbn vcn vgn icomp

* plain reference, never cascoded, so start-up needs only ibias
xref ibias ibias avss avss sg13_hv_nmos w=4u l=2u ng=1
* w/l of 2 at 10 uA is the nmos density of every sink (0.4 um per uA at 2 um)

* pmos cascode line
xrcp avdd vcpr avss rppd w=0.5u l=86u b=0
* 45 kohm at 10 uA holds every pmos mirror at 0.45 V of vsd
xcp vcp vcp vcpr avdd sg13_hv_pmos w=8u l=1u ng=1
xcps vcp ibias avss avss sg13_hv_nmos w=4u l=2u ng=1

* pmos mirror line
xbp1 bpm vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=1
* 8u/2u at 10 uA, the pmos density (0.8 um per uA at 2 um)
xbp2 vbp vcp bpm avdd sg13_hv_pmos w=8u l=1u ng=1
xbps vbp ibias avss avss sg13_hv_nmos w=4u l=2u ng=1

* nmos cascode line
xcn1 cnm vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=1
xcn2 vcn vcp cnm avdd sg13_hv_pmos w=8u l=1u ng=1
xcn vcn vcn vcnr avss sg13_hv_nmos w=2u l=1u ng=1
* cascode density 0.2 um per uA at 1 um
xrcn vcnr avss avss rppd w=0.5u l=86u b=0
* 45 kohm puts the sinks' mirror devices at 0.45 V of vds

* wide-swing reference of the sinks
xbn1 bnm vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=1
xbn2 vbn vcp bnm avdd sg13_hv_pmos w=8u l=1u ng=1
xbnc vbn vcn bnr avss sg13_hv_nmos w=2u l=1u ng=1
xbnm bnr vbn avss avss sg13_hv_nmos w=4u l=2u ng=1

* filtered gate line of the core sinks
xrgn vbn vgn avss rppd w=0.5u l=38u b=0
* 20 kohm with 6 pf keeps the line within 100 ns of its final value at start-up
xgnc avss vgn avss avss sg13_hv_nmos w=40u l=40u ng=1

* comparator bias current
xco1 com vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=1
xco2 icomp vcp com avdd sg13_hv_pmos w=8u l=1u ng=1

* wire estimate
cwgn vgn avss 50f
.ends mira_bias
