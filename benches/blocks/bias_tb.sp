* jarro_bias development testbench

.param tslow=100u tfast=1u trel=20u
.csparam tfast={tfast} tslow={tslow} trel={trel}

* mirror load on VBP and VBPC: 215 units with cascodes, two comparator current sources
.subckt bias_load vdd vbp vbpc out
xunit mid vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=215 m=215
xcasc out vbpc mid vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=215 m=215
xcomp out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
.ends

* one unit and cascode into 0.5 V
.subckt unit_probe vdd vbp vbpc out
xunit mid vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcasc out vbpc mid vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* copy 1: supply ramp of tfast
vs1 s1 0 pwl(0 0 {tfast} {vdd})
rs1 s1 vdd1 1
vm1 vdd1 vb1 0
xb1 vb1 0 vbp1 vbpc1 0 vb1 jarro_bias
xl1 vdd1 vbp1 vbpc1 ld1 bias_load
vl1 ld1 0 pwl(0 0 {tfast} 0.5)
xu1 vdd1 vbp1 vbpc1 iu1 unit_probe
vu1 iu1 0 pwl(0 0 {tfast} 0.5)

* copy 2: supply ramp of tslow
vs2 s2 0 pwl(0 0 {tslow} {vdd})
rs2 s2 vdd2 1
vm2 vdd2 vb2 0
xb2 vb2 0 vbp2 vbpc2 0 vb2 jarro_bias
xl2 vdd2 vbp2 vbpc2 ld2 bias_load
vl2 ld2 0 pwl(0 0 {tslow} 0.5)
xu2 vdd2 vbp2 vbpc2 iu2 unit_probe
vu2 iu2 0 pwl(0 0 {tslow} 0.5)

* copy 3: full supply, VBP and VBPC held at VDD until trel, 50 mVpp 13 MHz ripple from 100 us
vs3 s3 0 {vdd}
vr3 s3r s3 pulse(0 0.05 100u 1n 1n 37.46n 76.92n)
rs3 s3r vdd3 1
vm3 vdd3 vb3 0
xb3 vb3 0 vbp3 vbpc3 0 vb3 jarro_bias
xl3 vdd3 vbp3 vbpc3 ld3 bias_load
vl3 ld3 0 0.5
xu3 vdd3 vbp3 vbpc3 iu3 unit_probe
vu3 iu3 0 0.5
xu3lo vdd3 vbp3 vbpc3 iu3lo unit_probe
vu3lo iu3lo 0 0
xu3hi vdd3 vbp3 vbpc3 iu3hi unit_probe
vu3hi iu3hi 0 0.65
vf3 f3 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
rf3 f3 fg3 1k
xf3a vbp3 fg3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf3b vbpc3 fg3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica of R_B for the reference current
vr rr 0 1
xr1 rr r1 0 sky130_fd_pr__res_high_po W=1 L=131 mult=1
xr2 r1 0 0 sky130_fd_pr__res_high_po W=1 L=131 mult=1
xr3 r1 0 0 sky130_fd_pr__res_high_po W=1 L=131 mult=1

.control
set num_threads=1
save v(vdd1) v(vdd2) v(vdd3) v(vbp1) v(vbpc1) v(vbp2) v(vbpc2) v(vbp3) v(vbpc3)
+ v(xb1.vrb) v(xb2.vrb) v(xb3.vrb) v(xb3.vgn) v(xb3.start) v(xb3.pa) i(vm1) i(vm2) i(vm3) i(vu1) i(vu2) i(vu3) i(vu3lo) i(vu3hi) i(vr)
tran 10n 125u 0 10n
let rb = -1/i(vr)
let iref1 = v(xb1.vrb)/rb
let iref2 = v(xb2.vrb)/rb
let iref3 = v(xb3.vrb)/rb
let vsg3 = v(vdd3) - v(vbp3)
let vsgc3 = v(vdd3) - v(vbpc3)
let vsdu3 = v(vdd3) - v(xb3.pa)

* settled figures on copy 3, before the ripple
meas tran m_iref_ua avg iref3 from=95u to=99u
meas tran m_iu_na avg i(vu3) from=95u to=99u
meas tran vbp avg v(vbp3) from=95u to=99u
meas tran vbpc avg v(vbpc3) from=95u to=99u
meas tran vsd_unit avg vsdu3 from=95u to=99u
meas tran vgn avg v(xb3.vgn) from=95u to=99u
meas tran vstart avg v(xb3.start) from=95u to=99u
meas tran m_idd_ua avg i(vm3) from=95u to=99u
meas tran iu_lo avg i(vu3lo) from=95u to=99u
meas tran iu_hi avg i(vu3hi) from=95u to=99u

* ripple: half-period averages of the unit current, peak-to-peak of VSG
meas tran m_vsg_ripple_mv pp vsg3 from=110u to=125u
meas tran m_vsgc_ripple_mv pp vsgc3 from=110u to=125u
meas tran iu_high avg i(vu3) from=110.0056u to=110.0346u
meas tran iu_low avg i(vu3) from=110.0441u to=110.0731u

* final values of the ramped copies
meas tran iref1_end avg iref1 from=95u to=99u
meas tran iref2_end avg iref2 from=120u to=125u

* start-up: last time outside 2% of the final current, from t_ref or the release
let e1 = abs(iref1/iref1_end - 1)
let e2 = abs(iref2/iref2_end - 1)
let e3 = abs(iref3/m_iref_ua - 1)
meas tran tl1 when e1=0.02 cross=last
meas tran tl2 when e2=0.02 cross=last
meas tran tl3 when e3=0.02 cross=last from=1u to=99u
let vddf = v(vdd3)[0]
let tref1 = $&tfast * 1.62 / vddf
let tref2 = $&tslow * 1.62 / vddf
let d1 = (tl1 - tref1) * 1e6
let d2 = (tl2 - tref2) * 1e6
let d3 = (tl3 - $&trel) * 1e6

* settled before t_ref counts as 0
let start_fast_us = d1 * (d1 gt 0) + 0
let start_slow_us = d2 * (d2 gt 0) + 0
let start_release_us = d3 * (d3 gt 0) + 0
let start_us = start_fast_us
if start_slow_us > start_us
  let start_us = start_slow_us
end
if start_release_us > start_us
  let start_us = start_release_us
end

let iref_ua = m_iref_ua * 1e6
let iu_na = m_iu_na * 1e9
let idd_ua = m_idd_ua * 1e6
let cascode_flat_pct = 100 * (iu_lo - iu_hi) / m_iu_na
let vsg_ripple_mv = m_vsg_ripple_mv * 1e3
let vsgc_ripple_mv = m_vsgc_ripple_mv * 1e3
let iu_ripple_pct = 100 * (iu_high - iu_low) / m_iu_na
echo "iref_ua = $&iref_ua"
echo "iu_na = $&iu_na"
echo "vbp = $&vbp"
echo "vbpc = $&vbpc"
echo "vsd_unit = $&vsd_unit"
echo "vgn = $&vgn"
echo "vstart = $&vstart"
echo "idd_ua = $&idd_ua"
echo "start_fast_us = $&start_fast_us"
echo "start_slow_us = $&start_slow_us"
echo "start_release_us = $&start_release_us"
echo "start_us = $&start_us"
echo "cascode_flat_pct = $&cascode_flat_pct"
echo "vsg_ripple_mv = $&vsg_ripple_mv"
echo "vsgc_ripple_mv = $&vsgc_ripple_mv"
echo "iu_ripple_pct = $&iu_ripple_pct"
.endc
.end
