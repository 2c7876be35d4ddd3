MIRA comparator input-referred noise in its compare phase, estimated from .noise
* ngspice has no periodic noise analysis, so this is an estimate from .noise of the
* preamp held in its compare phase: AZ low, inputs on VREFP and VREF_IN, storage
* switches open and the latch in reset.

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias current through a cascoded pmos mirror
ibench nbench2 0 10u
xmb1 nbench1 nbench1 avdd avdd sg13_hv_pmos w=4u l=2u ng=1 $ long for a high output resistance
xmb2 nbench2 nbench2 nbench1 avdd sg13_hv_pmos w=4u l=2u ng=1 $ cascode diode, same as xmb1
xmo1 nout1 nbench1 avdd avdd sg13_hv_pmos w=4u l=2u ng=1 $ 1:1 copy of xmb1
xmo2 ib nbench2 nout1 avdd sg13_hv_pmos w=4u l=2u ng=1 $ 1:1 copy of xmb2

* reference through the bandgap source impedance, ota input and wiring
vref_src refsrc 0 dc 1.0
xrref refsrc vref 0 rppd w=1u l=38u b=0 $ about 10 kohm
xcref vref 0 cap_cmim w=8u l=8u $ about 0.1 pf

* buffer output with its decap, the noise analysis input
vp_src psrc 0 dc 1.0 ac 1
xrp psrc vrefp 0 rppd w=20u l=2.6u $ about 37 ohm, the follower output resistance
xcp vrefp 0 cap_cmim w=1155u l=1155u $ 2 nf decap

* logic held in the compare phase, latch in reset
xbaz azd 0 dvdd 0 sg13g2_buf_1
xblatch latchd 0 dvdd 0 sg13g2_buf_1

* comparator path
xlsaz dvdd avdd 0 azd az azb mira_lsup
xlslatch dvdd avdd 0 latchd latch latchb mira_lsup
xcomp avdd 0 0 ib vrefp vref az azb latch latchb avdd 0 out outb mira_comp
xlsdn avdd dvdd 0 out outb comp mira_lsdn
xload compq comp dvdd 0 sg13g2_buf_1

* stored levels
* the storage nodes float in this phase and hold the level that auto-zero left, which
* a dc operating point cannot know. noiseless 10 gohm resistors to the reset level stand
* in for that charge, so the high-pass they form sits near 80 hz, below the band.
rhold1p xcomp.g2p xcomp.vcm 10g noisy=0
rhold1n xcomp.g2n xcomp.vcm 10g noisy=0
rhold2p xcomp.g3p xcomp.vcm 10g noisy=0
rhold2n xcomp.g3n xcomp.vcm 10g noisy=0

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1u 0

* operating point in the compare phase
setplot const
let phase = 0
op
let inputs = v(xcomp.azbl) gt 0.5*v(avdd) and v(xcomp.azl) lt 0.5*v(avdd)
let stored = abs(v(xcomp.g2p) - v(xcomp.vcm)) lt 10m and abs(v(xcomp.g3p) - v(xcomp.vcm)) lt 10m
let balanced = abs(v(xcomp.d2p) - v(xcomp.d2n)) lt 20m
let phase = inputs and stored and balanced
if phase = 0
  echo "comp_noise: operating point is not the compare phase"
  quit 1
end

* noise at the latch inputs
noise v(xcomp.g3p, xcomp.g3n) vp_src dec 20 1k 1g

setplot noise1
let sane = vecmin(onoise_spectrum) gt 0
if sane = 0
  echo "comp_noise: output noise spectrum not positive"
  quit 1
end
setplot noise2
set total = "$&onoise_total"

* gain at 100 khz, inside the preamp's band
ac lin 1 100k 100k
let comp_gain = mag(v(xcomp.g3p) - v(xcomp.g3n))

* integrated output noise referred to the input by the band gain
let comp_noise_uv = 1e6*$total/comp_gain
echo "comp_gain = $&comp_gain"
echo "comp_noise_uv = $&comp_noise_uv"
.endc
.end
