* jarro_ladder development testbench

* supply and bias
vs s 0 {vdd}
rs s vdd 1
xbias vdd 0 vbp vbpc 0 vdd jarro_bias

* rest of the mirror on VBP and VBPC: 151 units with cascodes into 0.5 V
xrest_unit rmid vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=151 m=151
xrest_casc rout vbpc rmid vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=151 m=151
vrest rout 0 0.5

* N_L = 64 units with cascodes, copy 1 always on, copy 2 switched on at 1 us
.subckt ith_source vdd vbp vbpc out
xunit mid vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64
xcasc out vbpc mid vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64
.ends
xsrc1 vdd vbp vbpc ith1 ith_source
vith1 ith1 ith1m 0
xsrc2 vdd vbp vbpc ith2s ith_source
vsw sw 0 pwl(0 0 1u 0 1.001u {vdd})
rsw sw swg 1k
xsw ith2s swg ith2 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ladders, each VTH loaded by two comparator input gates and an estimated wire load of 20 fF
.subckt vth_load vdd vth
xg1 cs vth cs vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2 cs vth cs vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcs cs 0 1.1
cwire vth 0 20f
.ends
xlad1 ith1m vth1 0 0 vdd jarro_ladder
xload1 vdd vth1 vth_load
xlad2 ith2 vth2 0 0 vdd jarro_ladder
xload2 vdd vth2 vth_load

.control
set num_threads=1
save v(vth1) v(ith1m) v(vth2) v(ith2) i(vith1)
tran 5n 12u 0 5n

* DC threshold and ladder resistance
meas tran vth avg v(vth1) from=10u to=12u
meas tran vith avg v(ith1m) from=10u to=12u
meas tran m_ith avg i(vith1) from=10u to=12u
let ith_ua = m_ith * 1e6
let rl_kohm = vith / m_ith / 1e3
let offset_uv = (vith - vth) * 1e6

* settling after the 64 units switch on at 1 us
meas tran vth_final avg v(vth2) from=11.5u to=12u
let v63 = 0.632 * vth_final
let v99 = 0.99 * vth_final
meas tran t63 when v(vth2)=v63 cross=1
meas tran t99 when v(vth2)=v99 cross=1
let tau_us = (t63 - 1u) * 1e6
let settle_1pct_us = (t99 - 1u) * 1e6
echo "vth = $&vth"
echo "ith_ua = $&ith_ua"
echo "rl_kohm = $&rl_kohm"
echo "offset_uv = $&offset_uv"
echo "tau_us = $&tau_us"
echo "settle_1pct_us = $&settle_1pct_us"
.endc
.end
