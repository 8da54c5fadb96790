* JARRO testbench harness

* range and its time scale, 30.5 being 1 MHz over 32.768 kHz. The last definition
* of a parameter wins in ngspice, so a deck sets its own values after this file, and
* signoff repeats an at = {...} value at the deck's end. Both ranges step at 20 ns,
* because at 50 to 200 ns single periods of the 32 kHz range at code 0 came 0.45% short.
.param range=0 t_up=1 t_down=2
.param tscale={range > 0.5 ? 30.5 : 1} tstep=20n
.csparam tmul = {tscale}
.csparam step = {tstep}

* supply through 1 Ohm
rsupply vsup vdd 1

* trim code through 1 kOhm, following the supply
ecode6 code6 0 vsup 0 {floor(code/64)-2*floor(code/128)}
ecode5 code5 0 vsup 0 {floor(code/32)-2*floor(code/64)}
ecode4 code4 0 vsup 0 {floor(code/16)-2*floor(code/32)}
ecode3 code3 0 vsup 0 {floor(code/8)-2*floor(code/16)}
ecode2 code2 0 vsup 0 {floor(code/4)-2*floor(code/8)}
ecode1 code1 0 vsup 0 {floor(code/2)-2*floor(code/4)}
ecode0 code0 0 vsup 0 {code-2*floor(code/2)}
rcode6 code6 trim6 1k
rcode5 code5 trim5 1k
rcode4 code4 trim4 1k
rcode3 code3 trim3 1k
rcode2 code2 trim2 1k
rcode1 code1 trim1 1k
rcode0 code0 trim0 1k

* range select through 1 kOhm: range times the supply, so that RANGE = 1 follows a
* dip, plus a step of 1 ns edges between t_up and t_down that moves it to the
* other level at the nominal supply (a deck that toggles it sets t_up and t_down,
* and keeps its supply steady). Both sources are linear, because the product of
* the two in one behavioural source took 36 Newton iterations a time point against 3.
vrangectl rangectl 0 pwl(0 0 {t_up} 0 {t_up+1n} {(1-2*range)*vdd} {t_down} {(1-2*range)*vdd} {t_down+1n} 0)
erange rangeset rangectl vsup 0 {range}
rrange rangeset rangein 1k

xdut vdd 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 rangein clk jarro

* clock load: a flip-flop clock pin and 50 fF
xsampler clk 0 0 0 vdd vdd sampled sky130_fd_sc_hd__dfxtp_1
cclock clk 0 50f
