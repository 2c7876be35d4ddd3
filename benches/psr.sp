MIRA rejection of AVSS and AVDD at VREFP and VREF_IN with the replica loop closed

* avss bounces against the bench ground, on which vrefn, the bandgap and the avdd
* regulator sit; the digital side rides on avss, its own ground
vavss avss 0 dc 0 ac 1
vavdd avdd_pad 0 dc {vdd} ac 0
ravdd avdd_pad avdd 0.5
cavdd avdd 0 1n
vdvdd dvdd_pad avss dc {dvdd}
rdvdd dvdd_pad dvdd 0.5
cdvdd dvdd avss 1n
rvrefn vrefn 0 0.1

* bandgap reference through its 10 kohm output resistance
vbandgap bandgap 0 dc 1.0
xrref bandgap vref_in 0 rppd w=1u l=38u b=0

* bias current
iibias avdd ibias dc 10u

* code 32 and an idle comparator through kit cells on dvdd
.param code=32
vc5 c5 avss {dvdd}
xb0 trim0 avss dvdd avss sg13g2_buf_1
xb1 trim1 avss dvdd avss sg13g2_buf_1
xb2 trim2 avss dvdd avss sg13g2_buf_1
xb3 trim3 avss dvdd avss sg13g2_buf_1
xb4 trim4 avss dvdd avss sg13g2_buf_1
xb5 trim5 c5 dvdd avss sg13g2_buf_1
xbh trim_half avss dvdd avss sg13g2_buf_1
xbaz az avss dvdd avss sg13g2_buf_1
xblatch latch avss dvdd avss sg13g2_buf_1

xbias avdd avss ibias vbp vcp vbn vcn vgn icomp mira_bias
xota avdd avss vrefn vbp vcp vbn vcn vref_in vfb g mira_ota
xcore avdd avss dvdd g vfb vrefp vgn vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14 mira_core
xdecap vrefp vrefn avss avdd mira_decap
xcomp avdd avss vrefn icomp vrefp vref_in azh azhb latchh latchhb avdd avss cout coutb mira_comp
xlsaz dvdd avdd avss az azh azhb mira_lsup
xlslatch dvdd avdd avss latch latchh latchhb mira_lsup
xlsdn avdd dvdd avss cout coutb comp mira_lsdn

.option rshunt=1e12

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1u 0
op
* the loop holds vfb within the ota's offset of vref_in, a few mV under mismatch
let settled = abs(v(vfb) - v(vref_in)) lt 30m and abs(v(vrefp) - 1) lt 0.1
if settled = 0
  echo "psr: operating point failed"
  quit 1
end

* from avss
ac dec 20 1k 1g
let swept = length(frequency) eq 121
if swept = 0
  echo "psr: ac sweep failed"
  quit 1
end
let avss_vrefp = db(v(vrefp) - v(vrefn))
let avss_vref_in = db(v(vref_in) - v(vrefn))
meas ac psr_avss_db max avss_vrefp from=1k to=100meg
meas ac psr_avss_10k_db find avss_vrefp at=10k
meas ac psr_avss_1m_db find avss_vrefp at=1meg
meas ac psr_avss_10m_db find avss_vrefp at=10meg
meas ac psr_avss_100m_db find avss_vrefp at=100meg
let psr_avss_1g_db = avss_vrefp[length(frequency) - 1]
echo "psr_avss_1g_db = $&psr_avss_1g_db"
meas ac vref_in_avss_db max avss_vref_in from=1k to=100meg
* frequency of the worst gain, to the 1e-4 dB that meas keeps
let gain = avss_vrefp
let worst = psr_avss_db
let k = 0
let fpeak = 0
while k < length(frequency)
  if real(frequency[k]) le 100e6 and gain[k] ge worst - 1e-4
    let fpeak = real(frequency[k])
  end
  let k = k + 1
end
echo "psr_avss_peak_hz = $&fpeak"

* from avdd
alter @vavss[acmag] = 0
alter @vavdd[acmag] = 1
ac dec 20 1k 1g
let swept = length(frequency) eq 121
if swept = 0
  echo "psr: ac sweep failed"
  quit 1
end
let avdd_vrefp = db(v(vrefp) - v(vrefn))
let avdd_vref_in = db(v(vref_in) - v(vrefn))
meas ac psr_avdd_db max avdd_vrefp from=1k to=100meg
meas ac psr_avdd_10k_db find avdd_vrefp at=10k
meas ac psr_avdd_1m_db find avdd_vrefp at=1meg
meas ac psr_avdd_10m_db find avdd_vrefp at=10meg
meas ac psr_avdd_100m_db find avdd_vrefp at=100meg
let psr_avdd_1g_db = avdd_vrefp[length(frequency) - 1]
echo "psr_avdd_1g_db = $&psr_avdd_1g_db"
meas ac vref_in_avdd_db max avdd_vref_in from=1k to=100meg
let gain = avdd_vrefp
let worst = psr_avdd_db
let k = 0
let fpeak = 0
while k < length(frequency)
  if real(frequency[k]) le 100e6 and gain[k] ge worst - 1e-4
    let fpeak = real(frequency[k])
  end
  let k = k + 1
end
echo "psr_avdd_peak_hz = $&fpeak"

* rejection curves for the datasheet plot
wrdata psr_curves.txt ac1.avss_vrefp avdd_vrefp ac1.avss_vref_in
.endc
.end
