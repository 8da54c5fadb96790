JARRO bias bench
.include spice/jarro.spice

* The reference with its real loads: the unit array at mid code, the ladder
* through an ammeter, and both comparators. The figures are the time for the
* threshold current to settle within 2%, and the lowest voltages reached by the
* gate-only PMOS nodes PA and PB and by the comparator wells.
.param tramp=1u t_release=1n
.csparam supply = {vdd}
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsupply vsup vdd 1

xbias vdd 0 vbp vbpc 0 vdd jarro_bias
xmirror vdd 0 vbp vbpc t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 ph1 ph2 ith ramp1 ramp2 jarro_mirror
vith ith ithl 0
xladder ithl vth 0 0 vdd jarro_ladder
xcomparator1 vdd 0 vbp ramp1 vth s jarro_comparator
xcomparator2 vdd 0 vbp ramp2 vth r jarro_comparator
cs s 0 5f
cr r 0 5f

* mid code and PH1 from 1 kOhm, following the supply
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

* ramps held at 0.3 V
vramp held 0 0.3
rramp1 ramp1 held 1k
rramp2 ramp2 held 1k

* zero-current clamp: VBP to VDD and the NMOS gate to ground until t_release
vrelease hold 0 pwl(0 1 {t_release} 1 {t_release+10n} 0)
bclampn gatep 0 v = (1 - v(hold)) * v(vsup)
bclampp gaten 0 v = v(hold) * v(vsup)
rgatep gatep gp 1k
rgaten gaten gn 1k
xclampp vbp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampn xbias.vgn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vith) v(xbias.pa) v(xbias.pb) v(xcomparator1.tail) v(xcomparator2.tail)
echo "vdd = $&supply" > bias.meta
echo "floor = 3e-7" >> bias.meta

* run the fast ramp
alterparam tramp=1u
alterparam t_release=1n
reset
tran 5n 40u
wrdata bias_ramp1u.txt i(vith) v(xbias.pa) v(xbias.pb) v(xcomparator1.tail) v(xcomparator2.tail)
echo "tramp_fast = 1e-6" >> bias.meta

* run the slow ramp
alterparam tramp=100u
reset
tran 20n 140u
wrdata bias_ramp100u.txt i(vith) v(xbias.pa) v(xbias.pb) v(xcomparator1.tail) v(xcomparator2.tail)
echo "tramp_slow = 1e-4" >> bias.meta

* release from the forced zero-current state
alterparam tramp=1u
alterparam t_release=20u
reset
tran 5n 60u
wrdata bias_release.txt i(vith) v(xbias.pa) v(xbias.pb) v(xcomparator1.tail) v(xcomparator2.tail)
echo "t_release = 2e-5" >> bias.meta
.endc
.end
