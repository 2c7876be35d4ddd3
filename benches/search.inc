* mira_cal through d_cosim, with a bench code on kit muxes for the operating points
.include build/rtl/cal_cosim.inc
.param release=100n handover=200n

* the clock is a digital source (clock.txt, written by benches/search.py), because an
* analog clock edge every 50 ns holds the whole circuit to picosecond steps
aclock [clock] search_clock
.model search_clock d_source(input_file="clock.txt")
aclockdrive [clock] [clk] search_clock_drive
.model search_clock_drive dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.1n t_fall=0.1n)

* reset spans the first clock edge, which loads the nominal code
vreset reset_source 0 pwl(0 0 {release} 0 {release+0.1n} {dvdd})
xrreset reset_source reset_in 0 rppd w=0.5u l=1.8u b=0
xbreset rst_n reset_in dvdd 0 sg13g2_buf_1

xcal dvdd 0 clk rst_n comp cal0 cal1 cal2 cal3 cal4 cal5 cal_half az latch ready mira_cal_cosim

* bench code, bit 6 turns the half-lsb cell on
* the muxes pass it until mira_cal holds the nominal code, and in every operating point
vselect select 0 pwl(0 {dvdd} {handover} {dvdd} {handover+0.1n} 0)
vcode code 0 dc 32
bbench0 bench0 0 v = {dvdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bbench1 bench1 0 v = {dvdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bbench2 bench2 0 v = {dvdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bbench3 bench3 0 v = {dvdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bbench4 bench4 0 v = {dvdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bbench5 bench5 0 v = {dvdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bbenchh bench_half 0 v = {dvdd}*floor((v(code)+0.5)/64)
xmux0 trim0 cal0 bench0 select dvdd 0 sg13g2_mux2_1
xmux1 trim1 cal1 bench1 select dvdd 0 sg13g2_mux2_1
xmux2 trim2 cal2 bench2 select dvdd 0 sg13g2_mux2_1
xmux3 trim3 cal3 bench3 select dvdd 0 sg13g2_mux2_1
xmux4 trim4 cal4 bench4 select dvdd 0 sg13g2_mux2_1
xmux5 trim5 cal5 bench5 select dvdd 0 sg13g2_mux2_1
xmuxh trim_half cal_half bench_half select dvdd 0 sg13g2_mux2_1
