.subckt mira_comp avdd avss vrefn ib vrefp vref az azb latch latchb en enb out outb

* power-down, en low: the bias input opens and both diodes go to their rails, so no
* branch draws current and the bias block's output floats to avdd
xen ib en ibi avss sg13_hv_nmos w=2u l=0.45u ng=1 $ series switch, 0.7 v of source under a 3.3 v gate
xenn ibi enb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xenp pb en avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* bias
xnb ibi ibi avss avss sg13_hv_nmos w=2u l=2u ng=1 $ long diode, sinks the 10 ua input
xnm pb ibi avss avss sg13_hv_nmos w=2u l=2u ng=1 $ 1:1 copy into the pmos diode
xpb pb pb avdd avdd sg13_hv_pmos w=4u l=2u ng=1 $ long pmos diode at 10 ua

* reset level of the stage 2 and latch inputs
* this level has its own branch because resetting to ib closes a loop through the
* tails that rings during auto-zero and leaves more than 1 mv of residual.
xvm vcm pb avdd avdd sg13_hv_pmos w=2u l=2u ng=1 $ 5 ua, half of xpb
xvd vcm vcm avss avss sg13_hv_nmos w=2u l=2u ng=1 $ diode near 0.7 v, keeps the pmos inputs saturated
xvc vcm avss cap_cmim w=20u l=20u $ absorbs the reset switch charge

* late copies of az for the input selection
* the inputs must move only after the storage switches are open, since the
* unequal source impedances of vrefp and vref_in make a kick that is otherwise stored.
xdap azl azb avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 $ long for a few ns of delay
xdan azl azb avss avss sg13_hv_nmos w=0.5u l=2u ng=1 $ long for a few ns of delay
xdbp azbl az avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 $ long for a few ns of delay
xdbn azbl az avss avss sg13_hv_nmos w=0.5u l=2u ng=1 $ long for a few ns of delay

* reference filter
* the switches' charge lands on xcf rather than on the bandgap's 10 kohm, so
* vref_in moves by a fraction of a millivolt at the az edges. with that source the
* time constant is near 60 ns, and the dummies below leave little net charge to
* settle in the 200 ns before latch.
xrf vref vref_filtered avss rppd w=1u l=76u b=0 $ about 20 kohm
xcf vref_filtered vrefn cap_cmim w=36u l=36u $ about 2 pf, on vrefn so that avss does not move vref_in through xrf

* input selection
xsp1 inp azl vref_filtered avss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ twice the minimum width, so its dummy can be half
xsp2 inp azbl vrefp avss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ same size as xsp1
xsn1 inn azl vref_filtered avss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ matches the inp side load
xsn2 inn azbl vref_filtered avss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ matches the inp side load

* half-size dummies on the reference side
* each dummy's gate is the input of its switch's gate inverter (azb for azl, az for
* azbl), so the two charges cancel at the filter within a fraction of a nanosecond
xdp1 vref_filtered azb vref_filtered avss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half of xsp1
xdn1 vref_filtered azb vref_filtered avss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half of xsn1
xdn2 vref_filtered az vref_filtered avss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half of xsn2

* first stage
xt1 s1 pb avdd avdd sg13_hv_pmos w=8u l=2u ng=2 $ 20 ua tail, twice xpb
xi1p d1p inp s1 avdd sg13_hv_pmos w=20u l=0.5u ng=4 $ wide for moderate inversion at 10 ua
xi1n d1n inn s1 avdd sg13_hv_pmos w=20u l=0.5u ng=4 $ wide for moderate inversion at 10 ua
xr1p d1p avss avss rppd w=0.5u l=205u $ about 104 kohm, stage gain near 11
xr1n d1n avss avss rppd w=0.5u l=205u $ about 104 kohm, stage gain near 11
xk1p d1p avss cap_cmim w=8u l=8u $ sets the stage time constant
xk1n d1n avss cap_cmim w=8u l=8u $ sets the stage time constant

* first offset storage
xc1p d1p g2p cap_cmim w=12u l=12u $ 0.2 pf, several times the next gate
xc1n d1n g2n cap_cmim w=12u l=12u $ 0.2 pf, several times the next gate
xz1p g2p az vcm avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ small for low charge injection
xz1n g2n az vcm avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ small for low charge injection

* second stage
xt2 s2 pb avdd avdd sg13_hv_pmos w=8u l=2u ng=2 $ 20 ua tail, twice xpb
xi2p d2p g2p s2 avdd sg13_hv_pmos w=20u l=0.5u ng=4 $ same as the first stage
xi2n d2n g2n s2 avdd sg13_hv_pmos w=20u l=0.5u ng=4 $ same as the first stage
xr2p d2p avss avss rppd w=0.5u l=205u $ about 104 kohm, stage gain near 11
xr2n d2n avss avss rppd w=0.5u l=205u $ about 104 kohm, stage gain near 11
xk2p d2p avss cap_cmim w=8u l=8u $ sets the stage time constant
xk2n d2n avss cap_cmim w=8u l=8u $ sets the stage time constant

* second offset storage
xc2p d2p g3p cap_cmim w=10u l=10u $ 0.15 pf, several times the latch gate
xc2n d2n g3n cap_cmim w=10u l=10u $ 0.15 pf, several times the latch gate
xz2p g3p az vcm avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ small for low charge injection
xz2n g3n az vcm avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ small for low charge injection

* pmos strongarm latch
xlt lt latchb avdd avdd sg13_hv_pmos w=1u l=1u ng=1 $ weak tail, so the input pair integrates before regeneration
xlip lp g3p lt avdd sg13_hv_pmos w=8u l=1u ng=2 $ input pair, large for lower offset
xlin ln g3n lt avdd sg13_hv_pmos w=8u l=1u ng=2 $ input pair, large for lower offset
xlpp rp rn lp avdd sg13_hv_pmos w=2u l=1u ng=1 $ cross-coupled, long for matching
xlpn rn rp ln avdd sg13_hv_pmos w=2u l=1u ng=1 $ cross-coupled, long for matching
xlnp rp rn avss avss sg13_hv_nmos w=2u l=1u ng=1 $ cross-coupled, long for matching
xlnn rn rp avss avss sg13_hv_nmos w=2u l=1u ng=1 $ cross-coupled, long for matching
xlrp rp latchb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ reset, minimum size
xlrn rn latchb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ reset, minimum size
xlrlp lp latchb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ reset, minimum size
xlrln ln latchb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ reset, minimum size

* nor hold latch
* rn rises when vrefp is above vref, which sets out.
xhpa1 ha rn avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ series pair, twice the nmos
xhpa2 outb out ha avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ series pair, twice the nmos
xhna1 outb rn avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum size
xhna2 outb out avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum size
xhpb1 hb rp avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ series pair, twice the nmos
xhpb2 out outb hb avdd sg13_hv_pmos w=2u l=0.45u ng=1 $ series pair, twice the nmos
xhnb1 out rp avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum size
xhnb2 out outb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum size

.ends mira_comp
