JARRO mirror block bench

* Headroom of the charging current at code 127 on the mirror alone. The reference is
* a bench current into the same diode stacks as jarro_bias (128 cascoded units for VBP,
* four units for VBPC), so only the drawn core is under test. RAMP1 is swept from 0 V to
* 0.65 V, above VTH + 50 mV at every corner (VTH is at most 0.60 V, at ff_hot).
.csparam supply = {vdd}
vsup vsup 0 {vdd}
rsupply vsup vdd 1

* bench reference, 18 nA a unit
iref vbp 0 2.304u
xref_unit pa vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=128 m=128
xref_cascode vbp vbpc pa vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=128 m=128
icascode vbpc 0 288n
xcascode_diode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4

xmirror vdd 0 vbp vbpc t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 ph1 ph2 ith ramp1 ramp2 jarro_mirror

* threshold units into a kit resistor of the ladder's size
xladder ith 0 0 sky130_fd_pr__res_high_po W=0.35 L=470 mult=1 m=1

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
save i(vramp)

* sweep at both ends of the temperature range
option temp=-40
dc vramp 0 0.65 5m
wrdata mirror_m40.txt i(vramp)
option temp=85
dc vramp 0 0.65 5m
wrdata mirror_85.txt i(vramp)
.endc
.end
