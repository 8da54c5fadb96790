Charging mirror: current per code and headroom

* Trim code and its bits
.param code = 64
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit6 = {floor(code/64) - 2*floor(code/128)}
.param iunit = 18n
.param mbias = 4

* Supply through 1 Ohm
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vground vss 0 0

* Stand-in bias: unit and cascode stack as a diode
Ibias vbp vss {mbias*iunit}
Xbias_unit bias_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={mbias} m={mbias}
Xbias_cascode vbp vbpc bias_mid vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={mbias} m={mbias}

* Stand-in cascode bias: one unit drop plus an IR drop of about 0.3 V
Xcascode_diode cascode_top cascode_top vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={mbias} m={mbias}
Xcascode_drop cascode_top vbpc vss sky130_fd_pr__res_high_po W=0.35 L=4000 mult=1 m=1
Icascode vbpc vss {mbias*iunit}

* Bias decoupling as in the bias block
Cvbp vdd vbp 2p
Cvbpc vdd vbpc 2p

* Trim inputs through 1 kOhm
Vtrim6 t6 vss {vdd*bit6}
Vtrim5 t5 vss {vdd*bit5}
Vtrim4 t4 vss {vdd*bit4}
Vtrim3 t3 vss {vdd*bit3}
Vtrim2 t2 vss {vdd*bit2}
Vtrim1 t1 vss {vdd*bit1}
Vtrim0 t0 vss {vdd*bit0}
Vtrimb6 tb6 vss {vdd*(1-bit6)}
Vtrimb5 tb5 vss {vdd*(1-bit5)}
Vtrimb4 tb4 vss {vdd*(1-bit4)}
Vtrimb3 tb3 vss {vdd*(1-bit3)}
Vtrimb2 tb2 vss {vdd*(1-bit2)}
Vtrimb1 tb1 vss {vdd*(1-bit1)}
Vtrimb0 tb0 vss {vdd*(1-bit0)}
Rtrim6 t6 trim6 1k
Rtrim5 t5 trim5 1k
Rtrim4 t4 trim4 1k
Rtrim3 t3 trim3 1k
Rtrim2 t2 trim2 1k
Rtrim1 t1 trim1 1k
Rtrim0 t0 trim0 1k
Rtrimb6 tb6 trimb6 1k
Rtrimb5 tb5 trimb5 1k
Rtrimb4 tb4 trimb4 1k
Rtrimb3 tb3 trimb3 1k
Rtrimb2 tb2 trimb2 1k
Rtrimb1 tb1 trimb1 1k
Rtrimb0 tb0 trimb0 1k

* Phases: C1 charging
Vph1 p1 vss {vdd}
Vph2 p2 vss 0
Rph1 p1 ph1 1k
Rph2 p2 ph2 1k

* Ramps held by sources; RAMP2 held at ground as its reset switch would
Vramp1 ramp1 vss 0.3
Vramp2 ramp2 vss 0

* Threshold ladder stand-in, about 430 kOhm
Vith ith ith_load 0
Xladder ith_load vss vss sky130_fd_pr__res_high_po W=0.35 L=470 mult=1 m=1

Xmirror vdd vss vbp vbpc trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 ph1 ph2 ith ramp1 ramp2 jarro_mirror

.control
set num_threads=1

* Measure each code at RAMP1 = 0.3 V
echo "mirror: operating point at code 0"
alterparam code = 0
reset
op
let ic_code0_na = 1e9*i(vramp1)
let vbp_drop_v = v(vdd) - v(vbp)
let vbpc_drop_v = v(vdd) - v(vbpc)
let unit_vsd_v = v(vdd) - v(xmirror.b0d)
let leak_ramp2_pa = 1e12*i(vramp2)
echo "ic_code0_na = $&ic_code0_na"
echo "vbp_drop_v = $&vbp_drop_v"
echo "vbpc_drop_v = $&vbpc_drop_v"
echo "unit_vsd_v = $&unit_vsd_v"
echo "leak_ramp2_pa = $&leak_ramp2_pa"

echo "mirror: operating point at code 64"
alterparam code = 64
reset
op
let ic_code64_na = 1e9*i(vramp1)
let ith_na = 1e9*i(vith)
let ratio_code64 = i(vramp1)/i(vith)
let vth_v = v(ith)
echo "ic_code64_na = $&ic_code64_na"
echo "ith_na = $&ith_na"
echo "ratio_code64 = $&ratio_code64"
echo "vth_v = $&vth_v"

echo "mirror: operating point at code 127"
alterparam code = 127
reset
op
let ic_code127_na = 1e9*i(vramp1)
let sum_code127_v = v(xmirror.sum)
echo "ic_code127_na = $&ic_code127_na"
echo "sum_code127_v = $&sum_code127_v"

* Sweep RAMP1 at code 127
echo "mirror: RAMP1 sweep 0 to 0.65 V at code 127"
dc vramp1 0 0.65 0.01
let ic = i(vramp1)
let sum_error_pct = 100*(maximum(ic) - minimum(ic))/mean(ic)
let sum_top_v = v(xmirror.sum)[length(ic)-1]
echo "sum_error_pct = $&sum_error_pct"
echo "sum_top_v = $&sum_top_v"

* Find the ramp voltage at which I_C has fallen by 0.1%
echo "mirror: RAMP1 sweep to 1.4 V at code 127"
dc vramp1 0 1.4 0.005
let ic = i(vramp1)
let ic_floor = 0.999*ic[0]
meas dc ramp_limit_v when ic=ic_floor fall=1
.endc

.end
