MIRA trim DAC reach with the replica loop closed
.include ip/mira.spice
.include benches/fixture.inc
.include benches/code.inc
.include benches/idle.inc
.option rshunt=1e12

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half az latch comp mira

.control
* rshunt above keeps the cold operating points from stalling on the switched-off trim cells
let level = vector(5)
let k = 0
foreach c 0 1 32 62 63
  alterparam code = $c
  reset
  op
  let level[k] = v(vrefp)
  let k = k + 1
end
let reach_down = (level[2] - level[0])*1000
let reach_up = (level[4] - level[2])*1000
let lsb_low = (level[1] - level[0])*1000
let lsb_high = (level[4] - level[3])*1000
echo "reach_down_mv = $&reach_down"
echo "reach_up_mv = $&reach_up"
echo "lsb_low_mv = $&lsb_low"
echo "lsb_high_mv = $&lsb_high"
.endc
.end
