Ramp capacitors: slope, reset and leakage

.param iunit = 18n
.param mbias = 4
.param tedge = 1n

* Supply through 1 Ohm
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vground vss 0 0

* Stand-in bias: unit and cascode stack as a diode
Ibias vbp vss {mbias*iunit}
Xbias_unit bias_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={mbias} m={mbias}
Xbias_cascode vbp vbpc bias_mid vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={mbias} m={mbias}
Xcascode_diode cascode_top cascode_top vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={mbias} m={mbias}
Xcascode_drop cascode_top vbpc vss sky130_fd_pr__res_high_po W=0.35 L=4000 mult=1 m=1
Icascode vbpc vss {mbias*iunit}
Cvbp vdd vbp 2p
Cvbpc vdd vbpc 2p

* Mid code from static levels through 1 kOhm
Vhigh high_source vss {vdd}
Rhigh high_source trim_high 1k
Rlow vss trim_low 1k

* Charging source: the mirror at code 64, about 1.58 uA
Xmirror vdd vss vbp vbpc trim_high trim_low trim_low trim_low trim_low trim_low trim_low
+ trim_low trim_high trim_high trim_high trim_high trim_high trim_high ph1 ph2 ith ramp1_source ramp2_source jarro_mirror
Xladder ith vss vss sky130_fd_pr__res_high_po W=0.35 L=470 mult=1 m=1

* Sense the current into each capacitor cell
Vsense1 ramp1_source ramp1 0
Vsense2 ramp2_source ramp2 0

* Phases: C2 charges first, then C1, C2 and C1 again
* Keep each half short so that a ramp tops out near 0.5 V, as it does at the threshold.
Vph1 p1 vss pwl(0 0 100n 0 {100n+tedge} {vdd} 500n {vdd} {500n+tedge} 0
+ 900n 0 {900n+tedge} {vdd} 1300n {vdd} {1300n+tedge} 0)
Vph2 p2 vss pwl(0 {vdd} 100n {vdd} {100n+tedge} 0 500n 0 {500n+tedge} {vdd}
+ 900n {vdd} {900n+tedge} 0 1300n 0 {1300n+tedge} {vdd})
Rph1 p1 ph1 1k
Rph2 p2 ph2 1k

Xcaps ramp1 ramp2 ph1 ph2 vss vdd vss jarro_caps

* Start C2 from ground, as in the oscillator. Without this the operating point
* has RAMP2 and SUM near VDD and the first edge kicks the slow stand-in bias.
.ic v(ramp2)=0

* Leakage copy: both resets off, ramps held near the highest threshold
Vleak1 leak1 vss 0.6
Vleak2 leak2 vss 0.6
Xleak leak1 leak2 vss vss vss vdd vss jarro_caps

.control
set num_threads=1
save v(ramp1) v(ramp2) i(vsense1) i(vleak1) i(vleak2)
echo "caps: transient of three half periods"
tran 0.5n 1400n

* Measure the second charge of C1
meas tran t_low when v(ramp1)=0.05 rise=1 from=900n
meas tran t_high when v(ramp1)=0.3 rise=1 from=900n
meas tran i_charge avg i(vsense1) from=t_low to=t_high
let slope_v_per_us = 0.25/((t_high - t_low)*1e6)
let c_caps_pf = 1e12*i_charge*(t_high - t_low)/0.25
meas tran v_at_low find v(ramp1) at=1000n
let ramp_step_mv = 1e3*(v_at_low - slope_v_per_us*1e6*(1000n - 900.5n))
meas tran v_top find v(ramp1) at=1300n

* Measure reset residue 50 ns after each reset edge
meas tran residue2 find v(ramp2) at=950.5n
meas tran residue1 find v(ramp1) at=1350.5n
let residue_mv = 1e3*max(abs(residue1), abs(residue2))
meas tran t_reset when v(ramp1)=1m fall=1 from=1300n
let reset_ns = 1e9*(t_reset - 1300.5n)

* Measure leakage of the off reset switches
meas tran leak1 avg i(vleak1) from=600n to=1400n
meas tran leak2 avg i(vleak2) from=600n to=1400n
let leak_pa = 1e12*max(abs(leak1), abs(leak2))
let leak_pct = 100*max(abs(leak1), abs(leak2))/(24*18n)

echo "slope_v_per_us = $&slope_v_per_us"
echo "c_caps_pf = $&c_caps_pf"
echo "ramp_step_mv = $&ramp_step_mv"
echo "v_top_v = $&v_top"
echo "residue_mv = $&residue_mv"
echo "reset_ns = $&reset_ns"
echo "leak_pa = $&leak_pa"
echo "leak_pct = $&leak_pct"
.endc

.end
