* supplies through their package resistance, ramped from zero when ramped=1
.param ramped=0 ramp=1u
vavdd avdd_pad 0 pwl(0 {vdd*(1-ramped)} {ramp} {vdd})
ravdd avdd_pad avdd 0.5
cavdd avdd 0 1n
vdvdd dvdd_pad 0 pwl(0 {dvdd*(1-ramped)} {ramp} {dvdd})
rdvdd dvdd_pad dvdd 0.5
cdvdd dvdd 0 1n
rvrefn vrefn 0 0.1

* bandgap reference through its 10 kohm output resistance
vbandgap bandgap 0 dc 1.0 ac 0 pwl(0 {1-ramped} {ramp} 1.0)
xrref bandgap vref_in 0 rppd w=1u l=38u b=0

* bias current
iibias avdd ibias pwl(0 {10u*(1-ramped)} {ramp} 10u)
