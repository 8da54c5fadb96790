JARRO latch testbench

* Feed the supply
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vmeter vdd vddl 0

* Set, reset, then hold both high and release R first
Vset set_source 0 PWL(0 0 50n 0 51n {vdd} 70n {vdd} 71n 0 150n 0 151n {vdd} 230n {vdd} 231n 0)
Vreset reset_source 0 PWL(0 0 10n 0 11n {vdd} 30n {vdd} 31n 0 100n 0 101n {vdd} 120n {vdd} 121n 0
+ 170n 0 171n {vdd} 200n {vdd} 201n 0)
Rset set_source s 1k
Rreset reset_source r 1k

Xdut vddl 0 s r ph1 ph2 clk jarro_latch

* Load each phase with its switch gates and wire
Cphase1 ph1 0 20f
Cphase2 ph2 0 20f

* Load CLK with the synchroniser flop and wire
Xflop clk 0 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
Cclock clk 0 50f

.control
set num_threads=1
save v(s) v(r) v(ph1) v(ph2) v(clk) v(vdd) i(vmeter) v(xdut.q)
tran 2p 260n

* Measure the set edge
meas tran set_in when v(s)=v(vdd)/2 rise=1 td=40n
meas tran set_ph2 when v(ph2)=v(vdd)/2 rise=1 td=40n
meas tran set_ph1 when v(ph1)=v(vdd)/2 fall=1 td=40n
meas tran set_clk when v(clk)=v(vdd)/2 rise=1 td=40n
let set_ph2_ns = (set_ph2 - set_in) * 1e9
let set_ph1_ns = (set_ph1 - set_in) * 1e9
let set_clk_ns = (set_clk - set_in) * 1e9
let set_skew_ps = abs(set_ph2 - set_ph1) * 1e12
echo "set_ph2_ns = $&set_ph2_ns"
echo "set_ph1_ns = $&set_ph1_ns"
echo "set_clk_ns = $&set_clk_ns"
echo "set_skew_ps = $&set_skew_ps"

* Measure the reset edge
meas tran reset_in when v(r)=v(vdd)/2 rise=1 td=90n
meas tran reset_ph2 when v(ph2)=v(vdd)/2 fall=1 td=90n
meas tran reset_ph1 when v(ph1)=v(vdd)/2 rise=1 td=90n
meas tran reset_clk when v(clk)=v(vdd)/2 fall=1 td=90n
let reset_ph2_ns = (reset_ph2 - reset_in) * 1e9
let reset_ph1_ns = (reset_ph1 - reset_in) * 1e9
let reset_clk_ns = (reset_clk - reset_in) * 1e9
let reset_skew_ps = abs(reset_ph2 - reset_ph1) * 1e12
echo "reset_ph2_ns = $&reset_ph2_ns"
echo "reset_ph1_ns = $&reset_ph1_ns"
echo "reset_clk_ns = $&reset_clk_ns"
echo "reset_skew_ps = $&reset_skew_ps"

* Check that S = R = 1 holds PH1 high and that Q sets when R falls
meas tran both_ph1 find v(ph1) at=195n
meas tran both_ph2 find v(ph2) at=195n
let both_ph1_v = both_ph1
let both_ph2_v = both_ph2
echo "both_ph1_v = $&both_ph1_v"
echo "both_ph2_v = $&both_ph2_v"
meas tran release_in when v(r)=v(vdd)/2 fall=1 td=190n
meas tran release_ph2 when v(ph2)=v(vdd)/2 rise=1 td=190n
let release_ph2_ns = (release_ph2 - release_in) * 1e9
echo "release_ph2_ns = $&release_ph2_ns"

* Average the supply current
meas tran supply avg i(vmeter) from=0 to=260n
let idd_ua = supply * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
