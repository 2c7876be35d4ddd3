* supplies through their package resistance
vavdd avdd_pad 0 {vdd}
ravdd avdd_pad avdd 0.5
cavdd avdd 0 1n
vdvdd dvdd_pad 0 {dvdd}
rdvdd dvdd_pad dvdd 0.5
cdvdd dvdd 0 1n
rvrefn vrefn 0 0.1

* bandgap reference through its 10 kohm output resistance
vbandgap bandgap 0 dc 1.0 ac 0
xrref bandgap vref_in 0 rppd w=1u l=38u b=0

* bias current
iibias avdd ibias 10u
