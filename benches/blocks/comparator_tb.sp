JARRO comparator testbench

.param vth=0.5
.param slope_mid=1.0e6 slope_max=1.75e6
.param vtop={vth + 0.05}
.param ripple=0 ripple_delay=0
.csparam vth_level={vth} slope_mid_level={slope_mid} slope_max_level={slope_max}

* Feed the supply, with optional 13 MHz ripple
Vsupply vsource 0 {vdd}
Vripple vsupply vsource PULSE({-ripple/2} {ripple/2} {ripple_delay} 1n 1n 37.46n 76.92n)
Rsupply vsupply vdd 1
Vmeter vdd vddc 0

* Make VBP from 32 cascoded units carrying 32 x 18 nA
Ibias vbp 0 576n
Xunit ud vbp vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
Xcascode vbp vbpc ud vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
Bcascode vbpc 0 V=v(vbp)-0.35
Cdecouple vbp vdd 5p

* Drive INN through the ladder impedance
Vthreshold vthsource 0 {vth}
Rladder vthsource inn 430k
Cfilter inn 0 1.5p

* Ramp INP at the code-64 and code-127 slopes, with a reset between
Vramp ramp 0 PWL(0 0 200n 0 {200n + vtop/slope_mid} {vtop} 1000n {vtop} 1010n 0
+ 1500n 0 {1500n + vtop/slope_max} {vtop})
Rramp ramp inp 1k

Xdut vddc 0 vbp inp inn out jarro_comparator

* Load OUT with a latch input
Xload out 0 0 0 vdd vdd nor_out sky130_fd_sc_hd__nor2_1

.control
set num_threads=1
save v(inp) v(inn) v(out) i(vmeter) v(vdd)

* Measure delay without ripple
tran 0.1n 2u
meas tran cross_mid when v(inp)=v(inn) rise=1
meas tran out_mid when v(out)=v(vdd)/2 rise=1
meas tran cross_max when v(inp)=v(inn) rise=1 td=1200n
meas tran out_max when v(out)=v(vdd)/2 rise=1 td=1200n
let delay_mid = (out_mid - cross_mid) * 1e9
let delay_max = (out_max - cross_max) * 1e9
echo "delay_mid_ns = $&delay_mid"
echo "delay_max_ns = $&delay_max"

* Measure supply current with INP low, then held above VTH
meas tran idle_low avg i(vmeter) from=100n to=190n
meas tran idle_high avg i(vmeter) from=900n to=990n
meas tran idle_run avg i(vmeter) from=0 to=2u
let idd_low = idle_low * 1e6
let idd_high = idle_high * 1e6
let idd_avg = idle_run * 1e6
echo "idd_low_ua = $&idd_low"
echo "idd_high_ua = $&idd_high"
echo "idd_avg_ua = $&idd_avg"

* Check OUT from 0 V to VTH + 50 mV, with the ramp held at the top
meas tran low_mid max v(out) from=0 to=$&cross_mid
meas tran low_max max v(out) from=1100n to=$&cross_max
let after_mid = cross_mid + 50n
let after_max = cross_max + 50n
meas tran high_mid min v(out) from=$&after_mid to=1000n
meas tran high_max min v(out) from=$&after_max to=2u
let out_low_max = max(low_mid, low_max)
let out_high_min = min(high_mid, high_max)
echo "out_low_max_v = $&out_low_max"
echo "out_high_min_v = $&out_high_min"

* Measure kickback on INN
meas tran inn_mid find v(inn) at=cross_mid
meas tran inn_max find v(inn) at=cross_max
meas tran inn_peak max v(inn) from=0 to=2u
meas tran inn_dip min v(inn) from=0 to=2u
let kick_cross = 1000 * max(abs(inn_mid - vth_level), abs(inn_max - vth_level))
let kick_peak = 1000 * max(inn_peak - vth_level, vth_level - inn_dip)
echo "kick_cross_mv = $&kick_cross"
echo "kick_peak_mv = $&kick_peak"

* Repeat with 50 mVpp supply ripple at four phases
* The ripple figure is the largest delay shift times the ramp slope.
set base_mid = $&delay_mid
set base_max = $&delay_max
set shift_mid = 0
set shift_max = 0
alterparam ripple=0.05
foreach phase 0 19.2n 38.5n 57.7n
  alterparam ripple_delay=$phase
  reset
  tran 0.1n 2u
  meas tran cross_mid when v(inp)=v(inn) rise=1
  meas tran out_mid when v(out)=v(vdd)/2 rise=1
  meas tran cross_max when v(inp)=v(inn) rise=1 td=1200n
  meas tran out_max when v(out)=v(vdd)/2 rise=1 td=1200n
  let change_mid = abs((out_mid - cross_mid) * 1e9 - $base_mid)
  let change_max = abs((out_max - cross_max) * 1e9 - $base_max)
  if change_mid > $shift_mid
    set shift_mid = $&change_mid
  end
  if change_max > $shift_max
    set shift_max = $&change_max
  end
end
let ripple_mid = $shift_mid * 1e-9 * slope_mid_level * 1000
let ripple_max = $shift_max * 1e-9 * slope_max_level * 1000
echo "ripple_mid_mv = $&ripple_mid"
echo "ripple_max_mv = $&ripple_max"
.endc

.end
