mira comparator path testbench

.param offset_first=-0.3m offset_second=0.3m
.option method=gear reltol=1e-4

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmeter avdd avddc 0

* bias current through a cascoded pmos mirror
ibench nbench2 0 10u
xmb1 nbench1 nbench1 avdd avdd sg13_hv_pmos w=4u l=2u ng=1 $ long for a high output resistance
xmb2 nbench2 nbench2 nbench1 avdd sg13_hv_pmos w=4u l=2u ng=1 $ cascode diode, same as xmb1
xmo1 nout1 nbench1 avdd avdd sg13_hv_pmos w=4u l=2u ng=1 $ 1:1 copy of xmb1
xmo2 ib nbench2 nout1 avdd sg13_hv_pmos w=4u l=2u ng=1 $ 1:1 copy of xmb2

* reference input through the bandgap source impedance
vref_src refsrc 0 1.0
xrref refsrc vref 0 rppd w=0.5u l=20u $ about 10 kohm
xcref vref 0 cap_cmim w=8u l=8u $ ota input and wiring, about 0.1 pf

* buffer output with its decap
* the offset steps between the two decisions, 1.3 us before the second latch
vp_src psrc 0 pwl(0 {1+offset_first} 1500n {1+offset_first} 1510n {1+offset_second})
xrp psrc vrefp 0 rppd w=20u l=2.6u $ about 37 ohm, the follower output resistance
xcp vrefp 0 cap_cmim w=1155u l=1155u $ 2 nf decap

* logic drivers on dvdd
* az starts high so that the storage nodes are defined at the operating point
vaz_src azsrc 0 pwl(0 {dvdd} 100n {dvdd} 100.1n 0 600n 0 600.1n {dvdd} 1000n {dvdd} 1000.1n 0
+ 2200n 0 2200.1n {dvdd} 2600n {dvdd} 2600.1n 0)
vlatch_src latchsrc 0 pulse(0 {dvdd} 1200n 100p 100p 99.9n 1600n)
xraz azsrc azpin 0 rppd w=0.5u l=1.8u $ about 1 kohm source
xrlatch latchsrc latchpin 0 rppd w=0.5u l=1.8u $ about 1 kohm source
xbaz azd azpin dvdd 0 sg13g2_buf_1
xblatch latchd latchpin dvdd 0 sg13g2_buf_1

* comparator path
xlsaz dvdd avddc 0 azd az azb mira_lsup
xlslatch dvdd avddc 0 latchd latch latchb mira_lsup
* comparator enable on avdd, as from its level shifter; it powers the comparator down
* after the last decision, holding its output
ven compon 0 pwl(0 {vdd} 3100n {vdd} 3100.1n 0)
venb componb 0 pwl(0 0 3100n 0 3100.1n {vdd})
xcomp avddc 0 0 ib vrefp vref az azb latch latchb compon componb out outb mira_comp
xlsdn avddc dvdd 0 out outb comp mira_lsdn
xload compq comp dvdd 0 sg13g2_buf_1

* estimated wiring between the blocks, about 20 ff a net
xwaz az 0 cap_cmim w=3.6u l=3.6u
xwazb azb 0 cap_cmim w=3.6u l=3.6u
xwlatch latch 0 cap_cmim w=3.6u l=3.6u
xwlatchb latchb 0 cap_cmim w=3.6u l=3.6u
xwout out 0 cap_cmim w=3.6u l=3.6u
xwoutb outb 0 cap_cmim w=3.6u l=3.6u
xwcomp comp 0 cap_cmim w=3.6u l=3.6u

.control
save v(comp) v(latchd) v(dvdd) i(vmeter) v(xcomp.g3p) v(xcomp.g3n) v(vrefp) v(vref)

* decisions at -0.3 mV then +0.3 mV
tran 0.2n 3010n 0 2n
meas tran dvdd_level find v(dvdd) at=100n
let half = 0.5*dvdd_level
meas tran a_first_1300 find v(comp) at=1300n
meas tran a_first_1400 find v(comp) at=1400n
meas tran a_second_1300 find v(comp) at=2900n
meas tran a_second_1400 find v(comp) at=3000n
meas tran a_delay trig v(latchd) val=$&half rise=2 targ v(comp) val=$&half td=2790n rise=1
meas tran a_iavdd avg i(vmeter) from=1700n to=2150n
let a_ok = (a_first_1300 lt half) and (a_first_1400 lt half) and (a_second_1300 gt half) and (a_second_1400 gt half)
set a_ok = "$&a_ok"
set a_delay = "$&a_delay"
set a_iavdd = "$&a_iavdd"
set half = "$&half"

* decisions at +0.3 mV then -0.3 mV
alterparam offset_first=0.3m
alterparam offset_second=-0.3m
reset
tran 0.2n 3600n 0 2n
let half = $half
meas tran b_first_1300 find v(comp) at=1300n
meas tran b_first_1400 find v(comp) at=1400n
meas tran b_second_1300 find v(comp) at=2900n
meas tran b_second_1400 find v(comp) at=3000n
meas tran b_delay trig v(latchd) val=$&half rise=2 targ v(comp) val=$&half td=2790n fall=1
meas tran b_iavdd avg i(vmeter) from=1700n to=2150n
meas tran b_off_iavdd avg i(vmeter) from=3400n to=3600n
meas tran b_off_comp find v(comp) at=3600n
let b_ok = (b_first_1300 gt half) and (b_first_1400 gt half) and (b_second_1300 lt half) and (b_second_1400 lt half)

let comp_ok = $a_ok and b_ok
let a_delay = $a_delay
let comp_delay_ns = 1e9*((a_delay gt b_delay)*a_delay + (a_delay le b_delay)*b_delay)
let comp_iavdd_ua = 0.5e6*($a_iavdd + b_iavdd)
print comp_ok
print comp_delay_ns
print comp_iavdd_ua
* powered down 300 ns after the enable falls, and the last decision still held
let comp_off_iavdd_ua = 1e6*b_off_iavdd
let comp_off_held = b_off_comp lt half
print comp_off_iavdd_ua
print comp_off_held

.endc

.end
