MIRA calibration logic around the VREFP model
* benches/logic.py sets pretrim, lsb and stop, adds the case's TRACK, RST_N and vnoise
* sources, and fills in the paths of mira_cal and the model

* model parameters near the typical core
.param gm=30m tau_loop=40n cdecap=2n coupling=0.3 rdecap=0.1
.param period=100n
.csparam stop={stop}

* supplies and reference
vdvdd dvdd 0 {dvdd}
vbandgap vref_in 0 1.0

* clock rising at 50 ns
vclk clk 0 pulse(0 {dvdd} {period/2} 0.1n 0.1n {period/2-0.1n} {period})

* mira_cal
abridge [%vd(clk 0) %vd(rst_n 0) %vd(comp 0) %vd(track 0)] [clk_d rst_n_d comp_d track_d] cal_adc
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
* vnoise adds to the follower's gate, so the case's drift moves VREFP against VREF_IN
nvrefp vrefp 0 vref_in trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7
+ fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14 vnoise vrefp_model
.model vrefp_model mira_model offset={pretrim} lsb={lsb} nominal_code=32 fine_lsb={lsb/16}
+ fine_centre=48 vlogic={dvdd}
+ gm={gm} tau_loop={tau_loop} coupling={coupling} cdecap={cdecap} rdecap={rdecap}
+ noise_white=0 noise_flicker=0

* bench comparator
* the sign of VREFP - VREF_IN is taken on the rising edge of LATCH and held until the
* next one. The difference is scaled by 1e4 so that the 10 uV resolution of the
* bench maps onto 0.1 V at the bridge, far above the solver's tolerances.
bdifference difference 0 v = max(-1, min(1, 1e4*(v(vrefp)-v(vref_in))))
acompin [%v(difference)] [above_d] comp_adc
.model comp_adc adc_bridge in_low=0 in_high=0 rise_delay=50p fall_delay=50p
acomplatch [%vd(latch 0)] [latch_cmp_d] comp_latch
.model comp_latch adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p
aflop above_d latch_cmp_d low_d low_d comp_q comp_qb comp_flop
.model comp_flop d_dff clk_delay=50p set_delay=50p reset_delay=50p
+ rise_delay=50p fall_delay=50p ic=0
alow low_d comp_low
.model comp_low d_pulldown
acompout [comp_q] [%vd(comp 0)] comp_dac
.model comp_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=50p t_fall=50p

.control
pre_osdi @MIRA_MODEL_OSDI@
* XSPICE lowers trtol to 1 for the whole circuit, so it is set back to ngspice's default
set xtrtol=7
set wr_singlescale wr_vecnames
save v(vrefp) v(vref_in) v(clk) v(rst_n) v(track) v(vnoise) v(comp) v(trim0) v(trim1) v(trim2)
+ v(trim3) v(trim4) v(trim5) v(trim_half) v(fine_seg0) v(fine_seg1) v(fine_seg2) v(fine_seg3)
+ v(fine_seg4) v(fine_div0) v(fine_div1) v(fine_div2) v(fine_div3) v(fine_div4) v(fine_div5)
+ v(fine_div6) v(fine_div7) v(fine_div8) v(fine_div9) v(fine_div10) v(fine_div11) v(fine_div12)
+ v(fine_div13) v(fine_div14) v(az) v(latch) v(ready) v(track_limit) v(comp_on)
tran 10n $&stop
wrdata logic.txt v(vrefp) v(vref_in) v(clk) v(rst_n) v(track) v(vnoise) v(comp) v(trim0) v(trim1)
+ v(trim2) v(trim3) v(trim4) v(trim5) v(trim_half) v(fine_seg0) v(fine_seg1) v(fine_seg2)
+ v(fine_seg3) v(fine_seg4) v(fine_div0) v(fine_div1) v(fine_div2) v(fine_div3) v(fine_div4)
+ v(fine_div5) v(fine_div6) v(fine_div7) v(fine_div8) v(fine_div9) v(fine_div10) v(fine_div11)
+ v(fine_div12) v(fine_div13) v(fine_div14) v(az) v(latch) v(ready) v(track_limit) v(comp_on)
.endc
.end
