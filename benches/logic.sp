MIRA calibration logic around the VREFP model
* benches/logic.py sets pretrim and lsb and fills in the paths of mira_cal and the model

* model parameters near the typical core
.param gm=30m tau_loop=40n cdecap=2n coupling=0.3 rdecap=0.1
.param period=100n release=330n

* supplies and reference
vdvdd dvdd 0 {dvdd}
vbandgap vref_in 0 1.0
vnoise vnoise 0 0

* clock rising at 50 ns, reset released between two edges
vclk clk 0 pulse(0 {dvdd} {period/2} 0.1n 0.1n {period/2-0.1n} {period})
vreset rst_n 0 pwl(0 0 {release} 0 {release+0.1n} {dvdd})

* mira_cal
abridge [%vd(clk 0) %vd(rst_n 0) %vd(comp 0)] [clk_d rst_n_d comp_d] cal_adc
.model cal_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=50p fall_delay=50p
acal [clk_d rst_n_d comp_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d trim_half_d az_d latch_d ready_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["@MIRA_CAL_VVP@"]
+ delay=50p
adac [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim_half_d az_d latch_d ready_d]
+ [trim0 trim1 trim2 trim3 trim4 trim5 trim_half az latch ready] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=50p t_fall=50p

* vrefp
nvrefp vrefp 0 vref_in trim0 trim1 trim2 trim3 trim4 trim5 trim_half vnoise vrefp_model
.model vrefp_model mira_model offset={pretrim} lsb={lsb} nominal_code=32 vlogic={dvdd}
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
save v(vrefp) v(vref_in) v(clk) v(rst_n) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(trim_half) v(az) v(latch) v(ready)
tran 10n 15.3u
wrdata logic.txt v(vrefp) v(vref_in) v(clk) v(rst_n) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(trim5) v(trim_half) v(az) v(latch) v(ready)
.endc
.end
