MIRA fine trim steps during back-to-back conversions at 10 MS/s, with the tracking comparator running
.include ip/mira.spice
.include benches/cdac.spice
.include benches/fixture.inc
.include benches/code.inc
.include tests/cases/track_pattern.inc
.include benches/hold.inc
.param cdac_t0=0.6u

* conversions start on the clock edges every 100 ns from 0.6 us, and the fine code steps
* 48 to 47 across a segment handover on the edge of conversion 4, back to 48 at the msb
* switch of conversion 8 as an unsynchronised clock would, 48 to 49 on the edge of
* conversion 12 and 49 to 48 on the edge of conversion 16, which ends the tracking
* rhythm of auto-zero in conversions 6 to 9 and latch in conversion 12
.param t1=1.0u t2=1.430769u t3=1.8u t4=2.2u

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ burst_seg0 burst_seg1 burst_seg2 burst_seg3 burst_seg4
+ burst_div0 burst_div1 burst_div2 burst_div3 burst_div4 burst_div5 burst_div6 burst_div7 burst_div8 burst_div9 burst_div10 burst_div11 burst_div12 burst_div13 burst_div14
+ comp_on az latch comp mira
xcdac vrefp vrefn cdac_vinp cdac_vinn cdac_samp cdac_d1p cdac_d2p cdac_d3p cdac_d4p cdac_d5p cdac_d6p cdac_d7p cdac_d8p cdac_d9p cdac_d1n cdac_d2n cdac_d3n cdac_d4n cdac_d5n cdac_d6n cdac_d7n cdac_d8n cdac_d9n mira_cdac
* KLU gives the same steps as the default solver in less time
.option method=trap rshunt=1e12 klu

* fine lines through kit cells on dvdd; the dc values set the operating points
* at codes 47 and 49, the pwl the transient
vseg_high seg_high 0 {dvdd}
xbs0 burst_seg0 seg_high dvdd 0 sg13g2_buf_1
xbs1 burst_seg1 seg_high dvdd 0 sg13g2_buf_1
vseg2 seg2 0 dc {dvdd} pwl(0 {dvdd} {t1} {dvdd} {t1+0.1n} 0 {t2} 0 {t2+0.1n} {dvdd})
xbs2 burst_seg2 seg2 dvdd 0 sg13g2_buf_1
xbs3 burst_seg3 0 dvdd 0 sg13g2_buf_1
xbs4 burst_seg4 0 dvdd 0 sg13g2_buf_1
vdiv0 div0 0 dc 0 pwl(0 0 {t1} 0 {t1+0.1n} {dvdd} {t2} {dvdd} {t2+0.1n} 0 {t3} 0 {t3+0.1n} {dvdd} {t4} {dvdd} {t4+0.1n} 0)
xbd0 burst_div0 div0 dvdd 0 sg13g2_buf_1
vdiv_rest div_rest 0 dc 0 pwl(0 0 {t1} 0 {t1+0.1n} {dvdd} {t2} {dvdd} {t2+0.1n} 0)
xbd1 burst_div1 div_rest dvdd 0 sg13g2_buf_1
xbd2 burst_div2 div_rest dvdd 0 sg13g2_buf_1
xbd3 burst_div3 div_rest dvdd 0 sg13g2_buf_1
xbd4 burst_div4 div_rest dvdd 0 sg13g2_buf_1
xbd5 burst_div5 div_rest dvdd 0 sg13g2_buf_1
xbd6 burst_div6 div_rest dvdd 0 sg13g2_buf_1
xbd7 burst_div7 div_rest dvdd 0 sg13g2_buf_1
xbd8 burst_div8 div_rest dvdd 0 sg13g2_buf_1
xbd9 burst_div9 div_rest dvdd 0 sg13g2_buf_1
xbd10 burst_div10 div_rest dvdd 0 sg13g2_buf_1
xbd11 burst_div11 div_rest dvdd 0 sg13g2_buf_1
xbd12 burst_div12 div_rest dvdd 0 sg13g2_buf_1
xbd13 burst_div13 div_rest dvdd 0 sg13g2_buf_1
xbd14 burst_div14 div_rest dvdd 0 sg13g2_buf_1

* auto-zero and latch of the tracking rhythm through kit cells on dvdd
vaz az_s 0 pwl(0 0 1.2u 0 1.2001u {dvdd} 1.6u {dvdd} 1.6001u 0)
xbaz az az_s dvdd 0 sg13g2_buf_1
vlatch latch_s 0 pwl(0 0 1.8u 0 1.8001u {dvdd} 1.9u {dvdd} 1.9001u 0)
xblatch latch latch_s dvdd 0 sg13g2_buf_1

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1u 0
op
let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m
if settled = 0
  echo "track_burst: operating point failed at fine code 48"
  quit 1
end
let level48 = v(vrefp)
let high = v(dvdd)
alter vseg2 dc = 0
alter vdiv0 dc = $&high
alter vdiv_rest dc = $&high
op
let level47 = v(vrefp)
alter vseg2 dc = $&op1.high
alter vdiv_rest dc = 0
op
let level49 = v(vrefp)
let track_step_down_mv = (op1.level48 - op2.level47)*1000
let track_step_up_mv = (op3.level49 - op1.level48)*1000
let track_step_mv = abs(track_step_up_mv)
if abs(track_step_down_mv) gt track_step_mv
  let track_step_mv = abs(track_step_down_mv)
end
echo "track_step_down_mv = $&track_step_down_mv"
echo "track_step_up_mv = $&track_step_up_mv"
echo "track_step_mv = $&track_step_mv"

save v(vrefp)
* the kick testbench's step, which gave the same deviation as 0.1 ns within 0.2 uV
tran 0.1n 2.61u 0 0.5n
wrdata vrefp.txt v(vrefp)
.endc
.end
