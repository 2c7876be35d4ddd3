MIRA tracking record on the VREFP model: power-up search at one end of the temperature range, tracking at the other
* benches/track.py writes the ends' file (the tracking end's card as mira_vrefp and the search
* end's level terms less its own), track_charge.inc (the bench CDAC's charge pattern) and
* track_clock.txt, and fills in the record's name, its length and the paths of mira_cal and the model
.include @NAME@_ends.inc
.include track_charge.inc
.param release=330n handover=18u

* supplies and reference
vdvdd dvdd 0 {dvdd}
vref vref_in 0 1.0
rvrefn vrefn 0 0.1

* the clock is a digital source rising at 50 ns, because analog clock edges would take
* most of the record's time steps
aclock [clk_d] track_clock
.model track_clock d_source(input_file="track_clock.txt")

* reset released between two edges, TRACK raised at the handover
vreset rst_n 0 pwl(0 0 {release} 0 {release+0.1n} {dvdd})
vtrack track 0 pwl(0 0 {handover} 0 {handover+0.1n} {dvdd})

* mira_cal
abridge [%vd(rst_n 0) %vd(comp 0) %vd(track 0)] [rst_n_d comp_d track_d] cal_adc
.model cal_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=50p fall_delay=50p
acal [clk_d rst_n_d comp_d track_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d trim_half_d
+ fine_seg4_d fine_seg3_d fine_seg2_d fine_seg1_d fine_seg0_d
+ fine_div14_d fine_div13_d fine_div12_d fine_div11_d fine_div10_d fine_div9_d fine_div8_d
+ fine_div7_d fine_div6_d fine_div5_d fine_div4_d fine_div3_d fine_div2_d fine_div1_d fine_div0_d
+ az_d latch_d ready_d track_limit_d comp_on_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["@MIRA_CAL_VVP@"]
+ delay=50p
adac [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim_half_d
+ fine_seg0_d fine_seg1_d fine_seg2_d fine_seg3_d fine_seg4_d
+ fine_div0_d fine_div1_d fine_div2_d fine_div3_d fine_div4_d fine_div5_d fine_div6_d fine_div7_d
+ fine_div8_d fine_div9_d fine_div10_d fine_div11_d fine_div12_d fine_div13_d fine_div14_d
+ az_d latch_d ready_d track_limit_d comp_on_d]
+ [trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7
+ fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ az latch ready track_limit comp_on] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=50p t_fall=50p

* vrefp
nvrefp vrefp vrefn vref_in trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7
+ fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ vnoise mira_vrefp

* codes read from the lines
bcoarse coarse 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)
+ + v(trim_half)/2)/{dvdd}
bfine fine 0 v = (16*(v(fine_seg0) + v(fine_seg1) + v(fine_seg2) + v(fine_seg3) + v(fine_seg4))
+ + v(fine_div0) + v(fine_div1) + v(fine_div2) + v(fine_div3) + v(fine_div4) + v(fine_div5)
+ + v(fine_div6) + v(fine_div7) + v(fine_div8) + v(fine_div9) + v(fine_div10) + v(fine_div11)
+ + v(fine_div12) + v(fine_div13) + v(fine_div14))/{dvdd}

* the search end's level until the handover, as the difference of its terms from the
* tracking end's, added at the follower's gate through vnoise
vsearch search 0 pwl(0 1 {handover} 1 {handover+1n} 0)
blevel vnoise 0 v = v(search)*(level_offset + level_lsb*(v(coarse) - 32) + level_fine_lsb*(v(fine) - 48))

* bench comparator
* the sign of VREFP - VREF_IN is taken on the rising edge of LATCH and held until the
* next one. The difference is scaled by 1e4 so that the 10 uV resolution of the
* bench maps onto 0.1 V at the bridge, far above the solver's tolerances. It is passed
* only while LATCH is high, because its bridge would otherwise raise an event at every
* crossing of the conversion ripple, and the flop's clock comes 1 ns after that gate.
bdifference difference 0 v = v(latch)/{dvdd}*max(-1, min(1, 1e4*(v(vrefp)-v(vref_in))))
acompin [%v(difference)] [above_d] comp_adc
.model comp_adc adc_bridge in_low=0 in_high=0 rise_delay=50p fall_delay=50p
acomplatch [%vd(latch 0)] [latch_cmp_d] comp_latch
.model comp_latch adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1n fall_delay=50p
aflop above_d latch_cmp_d low_d low_d comp_q comp_qb comp_flop
.model comp_flop d_dff clk_delay=50p set_delay=50p reset_delay=50p
+ rise_delay=50p fall_delay=50p ic=0
alow low_d comp_low
.model comp_low d_pulldown
acompout [comp_q] [%vd(comp 0)] comp_dac
.model comp_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=50p t_fall=50p

* conversions at 10 MS/s from the handover, repeating the bench CDAC's charge pattern
* (track_charge.inc) as 1 ns pulses at the switching edges
gcharge vrefp vrefn charge 0 1

.control
pre_osdi @MIRA_MODEL_OSDI@
* XSPICE lowers trtol to 1 for the whole circuit, so it is set back to ngspice's default
set xtrtol=7
save v(vrefp) v(vref_in) v(coarse) v(fine) v(ready) v(track_limit)
tran 1n @STOP@ 0 @STEP@
set filetype=binary
write @NAME@.raw v(vrefp) v(vref_in) v(coarse) v(fine) v(ready) v(track_limit)
.endc
.end
