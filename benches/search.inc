* mira_cal through d_cosim, with a bench code for the operating points
.include build/rtl/cal_cosim.inc
.param release=100n handover=200n

* the clock is a digital source (clock.txt, written by benches/search.py), because an
* analog clock edge every 50 ns holds the whole circuit to picosecond steps
aclock [clock] search_clock
.model search_clock d_source(input_file="clock.txt")
* mira_cal's model takes it back through an analog edge, because a digital clock straight
* into d_cosim stopped mismatch searches with "time reversal" when the solver backed up
aclockdrive [clock] [clk] search_clock_drive
.model search_clock_drive dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.1n t_fall=0.1n)
aclockin [%vd(clk 0)] [clock_back] search_clock_back
.model search_clock_back adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p

* reset spans the first clock edge, which loads the nominal code
vreset reset_source 0 pwl(0 0 {release} 0 {release+0.1n} {dvdd})
xrreset reset_source reset_in 0 rppd w=0.5u l=1.8u b=0
xbreset rst_n reset_in dvdd 0 sg13g2_buf_1

* tracking stays off, so the comparator powers down once READY rises
vtrack track 0 0
xcal dvdd 0 clock_back rst_n comp track cal0 cal1 cal2 cal3 cal4 cal5 cal_half
+ calfine_seg0 calfine_seg1 calfine_seg2 calfine_seg3 calfine_seg4
+ calfine_div0 calfine_div1 calfine_div2 calfine_div3 calfine_div4 calfine_div5 calfine_div6 calfine_div7 calfine_div8 calfine_div9 calfine_div10 calfine_div11 calfine_div12 calfine_div13 calfine_div14
+ az latch ready track_limit comp_on mira_cal_cosim

* bench code, bit 6 turns the half-lsb cell on
* the select lines pass it until mira_cal holds the nominal code, and in every operating point;
* the switches are behavioural, as the fine lines' are, because seven kit muxes were 84 of
* the 761 kit devices that each iteration evaluates; mira_cal's kit buffers still shape
* each edge of the code lines
vselect select 0 pwl(0 {dvdd} {handover} {dvdd} {handover+0.1n} 0)
vcode code 0 dc 32
bbench0 bench0 0 v = {dvdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bbench1 bench1 0 v = {dvdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bbench2 bench2 0 v = {dvdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bbench3 bench3 0 v = {dvdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bbench4 bench4 0 v = {dvdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bbench5 bench5 0 v = {dvdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bbenchh bench_half 0 v = {dvdd}*floor((v(code)+0.5)/64)
bmux0 trim0 0 v = v(select) > {dvdd/2} ? v(bench0) : v(cal0)
bmux1 trim1 0 v = v(select) > {dvdd/2} ? v(bench1) : v(cal1)
bmux2 trim2 0 v = v(select) > {dvdd/2} ? v(bench2) : v(cal2)
bmux3 trim3 0 v = v(select) > {dvdd/2} ? v(bench3) : v(cal3)
bmux4 trim4 0 v = v(select) > {dvdd/2} ? v(bench4) : v(cal4)
bmux5 trim5 0 v = v(select) > {dvdd/2} ? v(bench5) : v(cal5)
bmuxh trim_half 0 v = v(select) > {dvdd/2} ? v(bench_half) : v(cal_half)

* bench fine code, sixteen counts a segment line and one a divider line, passed by
* behavioural switches on the same handover as the muxes, because the fine lines have
* no kit buffer in mira_cal's model either
vfine fine 0 dc 48
bfs0 fine_seg0 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor((v(fine)+0.5)/16) - 0)) : v(calfine_seg0)
bfs1 fine_seg1 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor((v(fine)+0.5)/16) - 1)) : v(calfine_seg1)
bfs2 fine_seg2 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor((v(fine)+0.5)/16) - 2)) : v(calfine_seg2)
bfs3 fine_seg3 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor((v(fine)+0.5)/16) - 3)) : v(calfine_seg3)
bfs4 fine_seg4 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor((v(fine)+0.5)/16) - 4)) : v(calfine_seg4)
bfd0 fine_div0 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 0)) : v(calfine_div0)
bfd1 fine_div1 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 1)) : v(calfine_div1)
bfd2 fine_div2 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 2)) : v(calfine_div2)
bfd3 fine_div3 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 3)) : v(calfine_div3)
bfd4 fine_div4 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 4)) : v(calfine_div4)
bfd5 fine_div5 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 5)) : v(calfine_div5)
bfd6 fine_div6 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 6)) : v(calfine_div6)
bfd7 fine_div7 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 7)) : v(calfine_div7)
bfd8 fine_div8 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 8)) : v(calfine_div8)
bfd9 fine_div9 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 9)) : v(calfine_div9)
bfd10 fine_div10 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 10)) : v(calfine_div10)
bfd11 fine_div11 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 11)) : v(calfine_div11)
bfd12 fine_div12 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 12)) : v(calfine_div12)
bfd13 fine_div13 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 13)) : v(calfine_div13)
bfd14 fine_div14 0 v = v(select) > {dvdd/2} ? {dvdd}*min(1, max(0, floor(v(fine)+0.5) - 16*floor((v(fine)+0.5)/16) - 14)) : v(calfine_div14)
