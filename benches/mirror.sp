JARRO mirror bench
.include spice/jarro.spice

* Headroom of the charging current at code 127: RAMP1 swept from 0 V to
* VTH + 50 mV with the real bias and ladder.
.csparam supply = {vdd}
vsup vsup 0 {vdd}
rsupply vsup vdd 1

xbias vdd 0 vbp vbpc 0 vdd jarro_bias
xmirror vdd 0 vbp vbpc t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 ph1 ph2 ith ramp1 ramp2 jarro_mirror
xladder ith vth 0 0 vdd jarro_ladder

* code 127, PH1 on
rt6 vdd t6 1k
rt5 vdd t5 1k
rt4 vdd t4 1k
rt3 vdd t3 1k
rt2 vdd t2 1k
rt1 vdd t1 1k
rt0 vdd t0 1k
rtb6 tb6 0 1k
rtb5 tb5 0 1k
rtb4 tb4 0 1k
rtb3 tb3 0 1k
rtb2 tb2 0 1k
rtb1 tb1 0 1k
rtb0 tb0 0 1k
rph1 vdd ph1 1k
rph2 ph2 0 1k

vramp ramp1 0 0
vidle ramp2 0 0

.control
save i(vramp) v(vth)

* sweep at both ends of the temperature range
option temp=-40
op
let stop = v(vth) + 0.05
dc vramp 0 $&stop 5m
wrdata mirror_m40.txt i(vramp)
option temp=85
op
let stop = v(vth) + 0.05
dc vramp 0 $&stop 5m
wrdata mirror_85.txt i(vramp)
.endc
.end
