MIRA block runs for the tracking record: output impedance, replica loop and the trim and fine levels at one temperature
.include ip/mira.spice
.include benches/fixture.inc
.include benches/idle.inc
.option rshunt=1e12 klu

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ comp_on az latch comp mira

* test current into vrefp, off in the operating point
iinj vrefn vrefp dc 0 ac 0

* levels in one transient from the operating point at code 32 and fine 48, each read at the
* end of its step: code 16, code 48, then fine 32 and fine 64 at code 32
* benches/track.py sets the operating point's span (first) and each step's (settle)
.param edge=1n
vcode code 0 pwl(0 32 {first} 32 {first+edge} 16 {first+settle} 16 {first+settle+edge} 48
+ {first+2*settle} 48 {first+2*settle+edge} 32)

* trim code through kit cells on dvdd
bcode0 c0 0 v = {dvdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bcode1 c1 0 v = {dvdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bcode2 c2 0 v = {dvdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bcode3 c3 0 v = {dvdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bcode4 c4 0 v = {dvdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bcode5 c5 0 v = {dvdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
xb0 trim0 c0 dvdd 0 sg13g2_buf_1
xb1 trim1 c1 dvdd 0 sg13g2_buf_1
xb2 trim2 c2 dvdd 0 sg13g2_buf_1
xb3 trim3 c3 dvdd 0 sg13g2_buf_1
xb4 trim4 c4 dvdd 0 sg13g2_buf_1
xb5 trim5 c5 dvdd 0 sg13g2_buf_1
xbh trim_half 0 dvdd 0 sg13g2_buf_1

* fine code, and the comparator on
vfs0 fine_seg0 0 {dvdd}
vfs1 fine_seg1 0 {dvdd}
vfs2 fine_seg2 0 pwl(0 {dvdd} {first+2*settle} {dvdd} {first+2*settle+edge} 0
+ {first+3*settle} 0 {first+3*settle+edge} {dvdd})
vfs3 fine_seg3 0 pwl(0 0 {first+3*settle} 0 {first+3*settle+edge} {dvdd})
vfs4 fine_seg4 0 0
vfd0 fine_div0 0 0
vfd1 fine_div1 0 0
vfd2 fine_div2 0 0
vfd3 fine_div3 0 0
vfd4 fine_div4 0 0
vfd5 fine_div5 0 0
vfd6 fine_div6 0 0
vfd7 fine_div7 0 0
vfd8 fine_div8 0 0
vfd9 fine_div9 0 0
vfd10 fine_div10 0 0
vfd11 fine_div11 0 0
vfd12 fine_div12 0 0
vfd13 fine_div13 0 0
vfd14 fine_div14 0 0
vcomp_on comp_on 0 {dvdd}
