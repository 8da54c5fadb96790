JARRO jitter noise bench
.include header.spice
.include cells.spice

* Override the header's KLU solver, because KLU breaks .noise
.option sparse

.param code=64
.csparam supply = {vdd}
.csparam midrail = {vdd/2}
vsup vsup 0 {vdd}
rsupply vsup vdd 1

* reference, unit array, ladder and both comparators at mid code, C1 charging
xbias vdd 0 vbp vbpc 0 vdd jarro_bias
xmirror vdd 0 vbp vbpc t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 ph1 ph2 ithm ramp1 ramp2 jarro_mirror
vith ithm ith 0
xladder ith vth 0 0 vdd jarro_ladder
xcomparator1 vdd 0 vbp ramp1 vth s jarro_comparator
xcomparator2 vdd 0 vbp ramp2 vth r jarro_comparator
cs s 0 5f
cr r 0 5f

* wire loads of the top level
cwire_vbp vbp 0 30f
cwire_vbpc vbpc 0 25f
cwire_ith ith 0 5f
cwire_vth vth 0 15f

* code 64 and PH1 through 1 kOhm
rt6 vdd t6 1k
rtb5 vdd tb5 1k
rtb4 vdd tb4 1k
rtb3 vdd tb3 1k
rtb2 vdd tb2 1k
rtb1 vdd tb1 1k
rtb0 vdd tb0 1k
rtb6 tb6 0 1k
rt5 t5 0 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rph1 vdd ph1 1k
rph2 ph2 0 1k

* RAMP1 held at comparator 1's trip point, its current sensed as v(icharge) in amperes
vhold held 0 dc 0.5 ac 1
vcharge ramp1 held 0
hcharge icharge 0 vcharge 1
vreset ramp2 0 0

* Norton injection points of each res_high_po's thermal noise (no DC, no noise of their own)
iinj_rl ith 0 dc 0 ac 1
iinj_ri ith vth dc 0 ac 1
iinj_rb xbias.vrb 0 dc 0 ac 1

* one ladder segment alone, for its resistance at this corner
xsegment segment 0 0 sky130_fd_pr__res_high_po W=1 L=131
isegment 0 segment dc 1u

.control
set filetype=ascii
op
let threshold = v(vth)
let low = threshold - 0.1
let high = threshold + 0.1
set half = $&midrail
set low = $&low
set high = $&high

* find comparator 1's trip point, coarse then fine
dc vhold $low $high 1m
meas dc trip_coarse when v(s)=$half cross=1
let low = trip_coarse - 2m
let high = trip_coarse + 2m
set low = $&low
set high = $&high
dc vhold $low $high 2u
meas dc trip when v(s)=$half cross=1
set trip = $&trip
alter vhold dc = $trip
op
let r_string = v(ith) / i(vith)
let r_segment = v(segment) / 1u
echo "vth = $&v(vth)" > jitter_op.txt
echo "trip = $trip" >> jitter_op.txt
echo "comparator_out = $&v(s)" >> jitter_op.txt
echo "i_th = $&i(vith)" >> jitter_op.txt
echo "i_charge = $&i(vcharge)" >> jitter_op.txt
echo "r_string = $&r_string" >> jitter_op.txt
echo "r_segment = $&r_segment" >> jitter_op.txt
echo "vdd = $&supply" >> jitter_op.txt

* noise at VTH, with the transfer from each injection point
noise v(vth) iinj_rl dec 20 1 10g 1
setplot previous
write noise_vth_rl.raw
noise v(vth) iinj_ri dec 20 1 10g 1
setplot previous
write noise_vth_ri.raw
noise v(vth) iinj_rb dec 20 1 10g 1
setplot previous
write noise_vth_rb.raw

* noise of the charging current
noise v(icharge) iinj_rb dec 20 1 10g 1
setplot previous
write noise_charge_rb.raw

* comparator 1 at its trip point, from RAMP1 to its second stage
noise v(xcomparator1.y) vhold dec 20 1 10g 1
setplot previous
write noise_comparator.raw

* ladder response to a change of ITH, with every other AC source silenced
alter @iinj_ri[acmag] = 0
alter @iinj_rb[acmag] = 0
alter @vhold[acmag] = 0
ac dec 20 1 10g
let real_part = real(v(vth))
let imaginary_part = imag(v(vth))
wrdata ladder_ac.txt real_part imaginary_part
.endc
.end
