MIRA block runs for the VREFP model: output impedance, replica loop, noise and trim levels
.include ip/mira.spice
.include benches/fixture.inc
.include benches/idle.inc
.include benches/fine.inc
* KLU takes the operating points and ac runs in less time than the default solver;
* the noise run, which KLU does not support, switches back to it below
.option rshunt=1e12 klu

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14
+ comp_on az latch comp mira

* test current into vrefp, off in the operating points
iinj vrefn vrefp dc 0 ac 0

* trim code through kit cells on dvdd, bit 6 turns the half-lsb cell on
vcode code 0 dc 32
bcode0 c0 0 v = {dvdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bcode1 c1 0 v = {dvdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bcode2 c2 0 v = {dvdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bcode3 c3 0 v = {dvdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bcode4 c4 0 v = {dvdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bcode5 c5 0 v = {dvdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bcodeh ch 0 v = {dvdd}*floor((v(code)+0.5)/64)
xb0 trim0 c0 dvdd 0 sg13g2_buf_1
xb1 trim1 c1 dvdd 0 sg13g2_buf_1
xb2 trim2 c2 dvdd 0 sg13g2_buf_1
xb3 trim3 c3 dvdd 0 sg13g2_buf_1
xb4 trim4 c4 dvdd 0 sg13g2_buf_1
xb5 trim5 c5 dvdd 0 sg13g2_buf_1
xbh trim_half ch dvdd 0 sg13g2_buf_1

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1u 0

* operating point at the nominal code
setplot const
let settled = 0
op
let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m and abs(v(vrefp) - 1) lt 0.1
if settled = 0
  echo "model_blocks: operating point failed"
  quit 1
end
let offset_uv = (v(vrefp) - v(vref_in))*1e6
echo "level 32 $&offset_uv"
set level32 = "$&offset_uv"
let below = offset_uv lt 0
set below32 = "$&below"

* output impedance and the gate's share of vrefp, loop closed
alter @iinj[acmag] = 1
setplot const
let swept = 0
ac dec 20 1k 1g
let swept = length(frequency) eq 121
if swept = 0
  echo "model_blocks: impedance run failed"
  quit 1
end
let zr = real(v(vrefp,vrefn))
let zi = imag(v(vrefp,vrefn))
let gr = real(v(xmira.g)/v(vrefp,vrefn))
let gi = imag(v(xmira.g)/v(vrefp,vrefn))
wrdata impedance.txt zr zi gr gi

* replica loop from vref_in to the gate
alter @iinj[acmag] = 0
alter @vbandgap[acmag] = 1
setplot const
let swept = 0
ac dec 20 1k 1g
let swept = length(frequency) eq 121
if swept = 0
  echo "model_blocks: loop run failed"
  quit 1
end
let hr = real(v(xmira.g)/v(vref_in))
let hi = imag(v(xmira.g)/v(vref_in))
wrdata loop.txt hr hi

* noise of vrefp
alter @vbandgap[acmag] = 0
setplot const
let swept = 0
option sparse
noise v(vrefp,vrefn) vbandgap dec 20 1k 1g
* the spectrum is the plot before the integrated noise
setplot previous
let swept = length(frequency) eq 121
if swept = 0
  echo "model_blocks: noise run failed"
  quit 1
end
wrdata noise.txt onoise_spectrum

option klu

* levels at the ends of the code range
foreach trial 16 48
  alter vcode dc = $trial
  setplot const
  let settled = 0
  op
  let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m and abs(v(vrefp) - 1) lt 0.1
  if settled = 0
    echo "model_blocks: operating point failed at code $trial"
    quit 1
  end
  let offset_uv = (v(vrefp) - v(vref_in))*1e6
  echo "level $trial $&offset_uv"
  set level$trial = "$&offset_uv"
  let below = offset_uv lt 0
  set below$trial = "$&below"
end

* fine step at the nominal code: fine 32 and 64 each move one whole segment from 48
alter vcode dc = 32
let dvddlevel = @vfs0[dc]
set dvddlevel = "$&dvddlevel"
foreach trial 32 64
  if $trial = 32
    alter vfs2 dc = 0
  else
    alter vfs2 dc = $dvddlevel
    alter vfs3 dc = $dvddlevel
  end
  setplot const
  let settled = 0
  op
  let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m and abs(v(vrefp) - 1) lt 0.1
  if settled = 0
    echo "model_blocks: operating point failed at fine code $trial"
    quit 1
  end
  let offset_uv = (v(vrefp) - v(vref_in))*1e6
  echo "fine $trial $&offset_uv"
end
alter vfs3 dc = 0

* search with an ideal comparator, which keeps a trial bit while vrefp is below vref_in;
* its first two trials, code 32 and then 16 or 48, are the levels above, so only the
* later ones take an operating point of their own
setplot const
let found = 0
echo "level 32 $level32"
if $below32 = 1
  let found = 32
  echo "level 48 $level48"
  if $below48 = 1
    let found = 48
  end
else
  echo "level 16 $level16"
  if $below16 = 1
    let found = 16
  end
end
foreach bit 8 4 2 1
  setplot const
  let trial = found + $bit
  set trial = "$&trial"
  alter vcode dc = $trial
  let settled = 0
  op
  let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m and abs(v(vrefp) - 1) lt 0.1
  if settled = 0
    echo "model_blocks: operating point failed at code $trial"
    quit 1
  end
  let offset_uv = (v(vrefp) - v(vref_in))*1e6
  echo "level $trial $&offset_uv"
  let below = offset_uv lt 0
  set below = "$&below"
  setplot const
  if $below = 1
    let found = $trial
  end
end

* final code with the half-lsb cell on
setplot const
let final = found + 64
set final = "$&final"
alter vcode dc = $final
let settled = 0
op
let settled = abs(v(xmira.vfb) - v(vref_in)) lt 1m and abs(v(vrefp) - 1) lt 0.1
if settled = 0
  echo "model_blocks: operating point failed at code $final"
  quit 1
end
let offset_uv = (v(vrefp) - v(vref_in))*1e6
echo "level $final $&offset_uv"
.endc
.end
