MIRA whole circuit from the supply ramp through calibration, READY and 20 conversions
.include ip/mira.spice
.include benches/cdac.spice
.include benches/fixture.inc
.include build/rtl/cal_cosim.inc
.include tests/cases/system_pattern.inc
.param cdac_t0=20u ramped=1

* clock as a digital oscillator at 10 MHz, low for its first 50 ns, because an analog
* clock edge every 50 ns holds the whole circuit to small time steps; reset through a
* kit cell on dvdd, released at 2 us
vclk_control clk_control 0 dc 0
aclock clk_control clock system_clock
.model system_clock d_osc(cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
vrst rst_src 0 pwl(0 0 2u 0 2.0001u {dvdd})
xrrst rst_src rst_in 0 rppd w=0.5u l=1.8u b=0
xbrst rst_n rst_in dvdd 0 sg13g2_buf_1

* tracking off, so the comparator powers down once READY rises
vtrack track 0 0
xcal dvdd 0 clock rst_n comp track trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ az latch ready track_limit comp_on mira_cal_cosim
xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ comp_on az latch comp mira
xcdac vrefp vrefn cdac_vinp cdac_vinn cdac_samp cdac_d1p cdac_d2p cdac_d3p cdac_d4p cdac_d5p cdac_d6p cdac_d7p cdac_d8p cdac_d9p cdac_d1n cdac_d2n cdac_d3n cdac_d4n cdac_d5n cdac_d6n cdac_d7n cdac_d8n cdac_d9n mira_cdac
* KLU gives the same steps as the default solver in less time
.option method=trap rshunt=1e12 klu

.control
save v(vrefp) v(vref_in) v(ready) v(az) i(vavdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim_half) v(dvdd)
save v(fine_seg0) v(fine_seg1) v(fine_seg2) v(fine_seg3) v(fine_seg4)
save v(fine_div0) v(fine_div1) v(fine_div2) v(fine_div3) v(fine_div4) v(fine_div5) v(fine_div6) v(fine_div7) v(fine_div8) v(fine_div9) v(fine_div10) v(fine_div11) v(fine_div12) v(fine_div13) v(fine_div14)
tran 0.5n 22.1u 0 2n
wrdata vrefp.txt v(vrefp)
wrdata vref_in.txt v(vref_in)
wrdata ready.txt v(ready)
wrdata az.txt v(az)
wrdata avdd_current.txt i(vavdd)
meas tran code0 find v(trim0) at=19.5u
meas tran code1 find v(trim1) at=19.5u
meas tran code2 find v(trim2) at=19.5u
meas tran code3 find v(trim3) at=19.5u
meas tran code4 find v(trim4) at=19.5u
meas tran code5 find v(trim5) at=19.5u
meas tran half find v(trim_half) at=19.5u
let fine_lines = (16*(v(fine_seg0)+v(fine_seg1)+v(fine_seg2)+v(fine_seg3)+v(fine_seg4)) + v(fine_div0)+v(fine_div1)+v(fine_div2)+v(fine_div3)+v(fine_div4)+v(fine_div5)+v(fine_div6)+v(fine_div7)+v(fine_div8)+v(fine_div9)+v(fine_div10)+v(fine_div11)+v(fine_div12)+v(fine_div13)+v(fine_div14))/v(dvdd)
meas tran fine_code find fine_lines at=19.5u
.endc
.end
