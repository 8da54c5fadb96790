* JARRO model blocks: reference, mirror, ladder and comparators

* supply through 1 Ohm
vsup vsup 0 {vdd}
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

* trim complements, as at the top level
xtrimb6 trim6 0 0 vdd vdd trimb6 sky130_fd_sc_hd__inv_1
xtrimb5 trim5 0 0 vdd vdd trimb5 sky130_fd_sc_hd__inv_1
xtrimb4 trim4 0 0 vdd vdd trimb4 sky130_fd_sc_hd__inv_1
xtrimb3 trim3 0 0 vdd vdd trimb3 sky130_fd_sc_hd__inv_1
xtrimb2 trim2 0 0 vdd vdd trimb2 sky130_fd_sc_hd__inv_1
xtrimb1 trim1 0 0 vdd vdd trimb1 sky130_fd_sc_hd__inv_1
xtrimb0 trim0 0 0 vdd vdd trimb0 sky130_fd_sc_hd__inv_1

* range and its time scale, as in the harness. The last definition of range wins,
* so a deck that sets it does so after this file.
.param range=0
.param tscale={range > 0.5 ? 30.5 : 1}

* range select through 1 kOhm, following the supply, and its complement
erange rangeset 0 vsup 0 {range}
rrange rangeset rangein 1k
xrangeb rangein 0 0 vdd vdd rangeb sky130_fd_sc_hd__inv_1

* reference, charging mirror and threshold
xbias vdd 0 vbp vbpc rangein rangeb jarro_bias
xmirror vdd 0 vbp vbpc trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 ph1 ph2 ith ramp1 ramp2 jarro_mirror
xladder ith vth 0 rangein rangeb jarro_ladder
xcaps ramp1 ramp2 ph1 ph2 rangein rangeb 0 jarro_caps

* comparators on the ramps and the threshold
xcomparator1 vdd 0 vbp ramp1 vth compare1 jarro_comparator
xcomparator2 vdd 0 vbp ramp2 vth compare2 jarro_comparator

* the top level's estimated wire loads
cwire_vbp vbp 0 30f
cwire_vbpc vbpc 0 25f
cwire_ith ith 0 5f
cwire_vth vth 0 15f
cwire_ramp1 ramp1 0 8f
cwire_ramp2 ramp2 0 8f
cwire_ph1 ph1 0 10f
cwire_ph2 ph2 0 10f
cwire_compare1 compare1 0 4f
cwire_compare2 compare2 0 4f
cwire_range rangein 0 10f
cwire_rangeb rangeb 0 15f
