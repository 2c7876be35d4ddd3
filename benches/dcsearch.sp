MIRA trim search from the operating point, one auto-zero and latch transient a decision
.include ip/mira.spice
.include benches/fixture.inc
.include benches/code.inc

xmira avdd 0 dvdd ibias vref_in vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 trim_half az latch comp mira

* one search step of mira_cal, cycle 0 at time 0: az in cycles 6 to 9, latch in cycle 12
vcaz caz 0 pwl(0 0 600n 0 600.1n {dvdd} 1000n {dvdd} 1000.1n 0)
vclatch clatch 0 pwl(0 0 1200n 0 1200.1n {dvdd} 1300n {dvdd} 1300.1n 0)
xbaz az caz dvdd 0 sg13g2_buf_1
xblatch latch clatch dvdd 0 sg13g2_buf_1
.option rshunt=1e12

.control
set nominal = 32

* error before trim
alterparam code = $nominal
reset
op
let before = (v(vrefp) - v(vref_in))*1000
echo "error_before_trim_mv = $&before"

* successive approximation, msb first
* the bookkeeping lives in the const plot, which every analysis leaves visible
setplot const
let result = 0
foreach weight 32 16 8 4 2 1
  setplot const
  let trial = result + $weight
  set trialcode = "$&trial"
  alterparam code = $trialcode
  reset
  tran 1n 1300n
  meas tran decision find v(comp) at=1299n
  meas tran supply find v(dvdd) at=1299n
  set comphigh = 0
  if decision > 0.5*supply
    set comphigh = 1
  end
  setplot const
  if $comphigh = 0
    let result = trial
  end
  echo "step $weight trial $trialcode comp $comphigh result $&result"
end

* final code with the half-lsb cell on
setplot const
set resultcode = "$&result"
alterparam code = $resultcode
alterparam half = 1
reset
op
let error = (v(vrefp) - v(vref_in))*1000
echo "final_code = $resultcode"
echo "dc_error_mv = $&error"
.endc
.end
