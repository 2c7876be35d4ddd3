MIRA ENOB at a Nyquist input, VREFP model driving an ideal CDAC under XSPICE SAR logic
* needs .param cycles, samples and warmup, the model instance's card and a source on vnoise

* unit capacitor of the bench CDAC's cap_cmim, and a 0.2 ns switch time constant in every group
.param tbit={100n/13} cunit=2.13f runit=93.9k
.param fin={cycles/samples*10meg} amp={0.5*10**(-0.5/20)}

* vrefp at the nominal code with the half-lsb cell on, as after calibration
nvrefp vrefp vrefn vref_in trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14 vnoise @MODEL@
vref vref_in 0 dc 1.0
rvrefn vrefn 0 0.1
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc {dvdd}
vhalf trim_half 0 dc {dvdd}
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

* differential input at -0.5 dBFS through its source resistance
vinp vinp_s 0 sin(0.5 {amp} {fin} 0 0 30)
rinp vinp_s vinp 50
vinn vinn_s 0 sin(0.5 {-amp} {fin} 0 0 30)
rinn vinn_s vinn 50

* bit clock and start-up reset
vclk clk_a 0 pulse(0 {dvdd} {tbit-25p} 50p 50p {tbit/2-50p} {tbit})
vrst rst_a 0 pwl(0 {dvdd} {tbit/2} {dvdd} {tbit/2+50p} 0)
abridge [%v(clk_a) %v(rst_a)] [clk rst] clock_adc

* one-hot phase ring, s0 to s2 sample and s3 to s12 are the bit windows
* reset leaves s12 set, so the first edge starts a conversion
as0 s12 clk NULL rst s0 s0b phase_ff
as1 s0 clk NULL rst s1 s1b phase_ff
as2 s1 clk NULL rst s2 s2b phase_ff
as3 s2 clk NULL rst s3 s3b phase_ff
as4 s3 clk NULL rst s4 s4b phase_ff
as5 s4 clk NULL rst s5 s5b phase_ff
as6 s5 clk NULL rst s6 s6b phase_ff
as7 s6 clk NULL rst s7 s7b phase_ff
as8 s7 clk NULL rst s8 s8b phase_ff
as9 s8 clk NULL rst s9 s9b phase_ff
as10 s9 clk NULL rst s10 s10b phase_ff
as11 s10 clk NULL rst s11 s11b phase_ff
as12 s11 clk rst NULL s12 s12b phase_ff

* comparator
acomp [%vd(topp topn)] [comp] comparator
acompb comp compb logic_inv

* sampling switch, closed 2 ns into the conversion after the bottom plates are back
* on vrefp and opened 0.3 ns before the first window
* a source and not the ring drives it, because a bridge's edge falls at whichever
* analog step sees the clock cross, which jitters the sampling instant by tens of ps
vsample sample_a 0 pulse(0 {dvdd} {tbit+2n} 100p 1p {3*tbit-2.3n-100p} {13*tbit})

* sar register, bit g is decided at the end of window g and switches the
* group of the higher side to vrefn until the next conversion starts
ajp1 [s3 comp] jp1 logic_and
ajn1 [s3 compb] jn1 logic_and
ap1 jp1 s12 clk NULL rst p1 p1b sar_ff
an1 jn1 s12 clk NULL rst n1 n1b sar_ff
ajp2 [s4 comp] jp2 logic_and
ajn2 [s4 compb] jn2 logic_and
ap2 jp2 s12 clk NULL rst p2 p2b sar_ff
an2 jn2 s12 clk NULL rst n2 n2b sar_ff
ajp3 [s5 comp] jp3 logic_and
ajn3 [s5 compb] jn3 logic_and
ap3 jp3 s12 clk NULL rst p3 p3b sar_ff
an3 jn3 s12 clk NULL rst n3 n3b sar_ff
ajp4 [s6 comp] jp4 logic_and
ajn4 [s6 compb] jn4 logic_and
ap4 jp4 s12 clk NULL rst p4 p4b sar_ff
an4 jn4 s12 clk NULL rst n4 n4b sar_ff
ajp5 [s7 comp] jp5 logic_and
ajn5 [s7 compb] jn5 logic_and
ap5 jp5 s12 clk NULL rst p5 p5b sar_ff
an5 jn5 s12 clk NULL rst n5 n5b sar_ff
ajp6 [s8 comp] jp6 logic_and
ajn6 [s8 compb] jn6 logic_and
ap6 jp6 s12 clk NULL rst p6 p6b sar_ff
an6 jn6 s12 clk NULL rst n6 n6b sar_ff
ajp7 [s9 comp] jp7 logic_and
ajn7 [s9 compb] jn7 logic_and
ap7 jp7 s12 clk NULL rst p7 p7b sar_ff
an7 jn7 s12 clk NULL rst n7 n7b sar_ff
ajp8 [s10 comp] jp8 logic_and
ajn8 [s10 compb] jn8 logic_and
ap8 jp8 s12 clk NULL rst p8 p8b sar_ff
an8 jn8 s12 clk NULL rst n8 n8b sar_ff
ajp9 [s11 comp] jp9 logic_and
ajn9 [s11 compb] jn9 logic_and
ap9 jp9 s12 clk NULL rst p9 p9b sar_ff
an9 jn9 s12 clk NULL rst n9 n9b sar_ff

* last decision, held through the next conversion
ajlsb [s12 comp] jlsb logic_and
aklsb [s12 compb] klsb logic_and
alsb jlsb klsb clk NULL rst lsb lsbb sar_ff

* switch controls
adrive [p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9]
+ [%v(cp1) %v(cn1) %v(cp2) %v(cn2) %v(cp3) %v(cn3) %v(cp4) %v(cn4) %v(cp5) %v(cn5) %v(cp6) %v(cn6) %v(cp7) %v(cn7) %v(cp8) %v(cn8) %v(cp9) %v(cn9)] control_dac

* top-plate sampling
ssp vinp topp sample_a 0 sample_switch
ssn vinn topn sample_a 0 sample_switch

* positive array, each group switched by a break-before-make pair with a 0.2 ns time constant
cp1 topp bp1 {256*cunit}
rp1h vrefp hp1 {runit/256}
sp1h hp1 bp1 0 cp1 high_switch
sp1l bp1 lp1 cp1 0 low_switch
rp1l lp1 vrefn {runit/256}
cp2 topp bp2 {128*cunit}
rp2h vrefp hp2 {runit/128}
sp2h hp2 bp2 0 cp2 high_switch
sp2l bp2 lp2 cp2 0 low_switch
rp2l lp2 vrefn {runit/128}
cp3 topp bp3 {64*cunit}
rp3h vrefp hp3 {runit/64}
sp3h hp3 bp3 0 cp3 high_switch
sp3l bp3 lp3 cp3 0 low_switch
rp3l lp3 vrefn {runit/64}
cp4 topp bp4 {32*cunit}
rp4h vrefp hp4 {runit/32}
sp4h hp4 bp4 0 cp4 high_switch
sp4l bp4 lp4 cp4 0 low_switch
rp4l lp4 vrefn {runit/32}
cp5 topp bp5 {16*cunit}
rp5h vrefp hp5 {runit/16}
sp5h hp5 bp5 0 cp5 high_switch
sp5l bp5 lp5 cp5 0 low_switch
rp5l lp5 vrefn {runit/16}
cp6 topp bp6 {8*cunit}
rp6h vrefp hp6 {runit/8}
sp6h hp6 bp6 0 cp6 high_switch
sp6l bp6 lp6 cp6 0 low_switch
rp6l lp6 vrefn {runit/8}
cp7 topp bp7 {4*cunit}
rp7h vrefp hp7 {runit/4}
sp7h hp7 bp7 0 cp7 high_switch
sp7l bp7 lp7 cp7 0 low_switch
rp7l lp7 vrefn {runit/4}
cp8 topp bp8 {2*cunit}
rp8h vrefp hp8 {runit/2}
sp8h hp8 bp8 0 cp8 high_switch
sp8l bp8 lp8 cp8 0 low_switch
rp8l lp8 vrefn {runit/2}
cp9 topp bp9 {1*cunit}
rp9h vrefp hp9 {runit/1}
sp9h hp9 bp9 0 cp9 high_switch
sp9l bp9 lp9 cp9 0 low_switch
rp9l lp9 vrefn {runit/1}
cp0 topp bp0 {cunit}
rp0 vrefp bp0 {runit}

* negative array, each group switched by a break-before-make pair with a 0.2 ns time constant
cn1 topn bn1 {256*cunit}
rn1h vrefp hn1 {runit/256}
sn1h hn1 bn1 0 cn1 high_switch
sn1l bn1 ln1 cn1 0 low_switch
rn1l ln1 vrefn {runit/256}
cn2 topn bn2 {128*cunit}
rn2h vrefp hn2 {runit/128}
sn2h hn2 bn2 0 cn2 high_switch
sn2l bn2 ln2 cn2 0 low_switch
rn2l ln2 vrefn {runit/128}
cn3 topn bn3 {64*cunit}
rn3h vrefp hn3 {runit/64}
sn3h hn3 bn3 0 cn3 high_switch
sn3l bn3 ln3 cn3 0 low_switch
rn3l ln3 vrefn {runit/64}
cn4 topn bn4 {32*cunit}
rn4h vrefp hn4 {runit/32}
sn4h hn4 bn4 0 cn4 high_switch
sn4l bn4 ln4 cn4 0 low_switch
rn4l ln4 vrefn {runit/32}
cn5 topn bn5 {16*cunit}
rn5h vrefp hn5 {runit/16}
sn5h hn5 bn5 0 cn5 high_switch
sn5l bn5 ln5 cn5 0 low_switch
rn5l ln5 vrefn {runit/16}
cn6 topn bn6 {8*cunit}
rn6h vrefp hn6 {runit/8}
sn6h hn6 bn6 0 cn6 high_switch
sn6l bn6 ln6 cn6 0 low_switch
rn6l ln6 vrefn {runit/8}
cn7 topn bn7 {4*cunit}
rn7h vrefp hn7 {runit/4}
sn7h hn7 bn7 0 cn7 high_switch
sn7l bn7 ln7 cn7 0 low_switch
rn7l ln7 vrefn {runit/4}
cn8 topn bn8 {2*cunit}
rn8h vrefp hn8 {runit/2}
sn8h hn8 bn8 0 cn8 high_switch
sn8l bn8 ln8 cn8 0 low_switch
rn8l ln8 vrefn {runit/2}
cn9 topn bn9 {1*cunit}
rn9h vrefp hn9 {runit/1}
sn9h hn9 bn9 0 cn9 high_switch
sn9l bn9 ln9 cn9 0 low_switch
rn9l ln9 vrefn {runit/1}
cn0 topn bn0 {cunit}
rn0 vrefp bn0 {runit}

* logic, every delay explicit
.model phase_ff d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p
.model sar_ff d_jkff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p
.model logic_and d_and rise_delay=30p fall_delay=30p
.model logic_inv d_inverter rise_delay=30p fall_delay=30p

* bridges
.model clock_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=50p fall_delay=50p
.model control_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p

* switches
* the high switch opens above 0.5 V of the control and closes below 0.3 V, the low one
* closes above 0.9 V and opens below 0.7 V, so no group ever joins vrefp to vrefn
.model sample_switch sw vt={dvdd/2} vh=0.1 ron=100 roff=1e12
.model low_switch sw vt=0.8 vh=0.1 ron=1 roff=1e12
.model high_switch sw vt=-0.4 vh=0.1 ron=1 roff=1e12

.control
pre_osdi @OSDI@
.endc

.control
* XSPICE lowers trtol to 1 for the whole circuit, so it is set back to ngspice's default
set xtrtol=7
save v(vrefp)
tran 0.1n @STOP@ 0 1n
eprvcd p1 p2 p3 p4 p5 p6 p7 p8 p9 lsb > bits.vcd
rusage totaltime
.endc
.end
