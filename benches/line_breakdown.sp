JARRO line breakdown
* Diagnostic deck, not a bench of the product. Beside the oscillator it runs
* probe copies of the blocks with ideal sources and ammeters, which is allowed
* here only because the deck measures contributors and judges no row.
.include spice/jarro.spice
.include benches/harness.spi

.param code=64
.param ramp_time=480n
.param t_charge=1u
.param t_sweep=4u
.param sweep_time=6u
.param sweep_span=80m
vsup vsup 0 {vdd}
.ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 v(xdut.xlatch.q)=0

* Mirror ratio and ladder at DC, RAMP1 held at half the threshold
rpsupply vsup pvdd 1
xpbias pvdd 0 pvbp pvbpc 0 pvdd jarro_bias
ept6 pt6 0 pvdd 0 {floor(code/64)-2*floor(code/128)}
ept5 pt5 0 pvdd 0 {floor(code/32)-2*floor(code/64)}
ept4 pt4 0 pvdd 0 {floor(code/16)-2*floor(code/32)}
ept3 pt3 0 pvdd 0 {floor(code/8)-2*floor(code/16)}
ept2 pt2 0 pvdd 0 {floor(code/4)-2*floor(code/8)}
ept1 pt1 0 pvdd 0 {floor(code/2)-2*floor(code/4)}
ept0 pt0 0 pvdd 0 {code-2*floor(code/2)}
eptb6 ptb6 0 pvdd 0 {1-floor(code/64)+2*floor(code/128)}
eptb5 ptb5 0 pvdd 0 {1-floor(code/32)+2*floor(code/64)}
eptb4 ptb4 0 pvdd 0 {1-floor(code/16)+2*floor(code/32)}
eptb3 ptb3 0 pvdd 0 {1-floor(code/8)+2*floor(code/16)}
eptb2 ptb2 0 pvdd 0 {1-floor(code/4)+2*floor(code/8)}
eptb1 ptb1 0 pvdd 0 {1-floor(code/2)+2*floor(code/4)}
eptb0 ptb0 0 pvdd 0 {1-code+2*floor(code/2)}
xpmirror pvdd 0 pvbp pvbpc pt6 pt5 pt4 pt3 pt2 pt1 pt0 ptb6 ptb5 ptb4 ptb3 ptb2 ptb1 ptb0
+ pvdd 0 pith pramp1 pramp2 jarro_mirror
vpith pith pith_ladder 0
xpladder pith_ladder pvth 0 0 pvdd jarro_ladder
vpic pramp1 pramp1_held 0
epramp1 pramp1_held 0 pvth 0 0.5
vpramp2 pramp2 0 0

* Comparator input charge, ideal ramp near the code-64 slope from 0 V past the threshold
rcsupply vsup cvdd 1
xcbias cvdd 0 cvbp cvbpc 0 cvdd jarro_bias
ecinn cinn 0 pvth 0 1
vcin cinp_drive cinp 0
bcinp cinp_drive 0 v = v(pvth) * min(max((time - {t_charge}) / {ramp_time}, 0), 1.1)
xcinput cvdd 0 cvbp cinp cinn cout1 jarro_comparator
xcload1 cout1 0 0 0 cvdd cvdd cnor1 sky130_fd_sc_hd__nor2_1

* Comparator trip point, slow triangle across the threshold
bcosweep cosweep 0 v = {sweep_span} * (min(max((time - {t_sweep}) / {sweep_time}, 0), 1) - min(max((time - {t_sweep} - {sweep_time}) / {sweep_time}, 0), 1) - 0.5)
bcoinp coinp 0 v = v(cinn) + v(cosweep)
xcoffset cvdd 0 cvbp coinp cinn cout2 jarro_comparator
xcload2 cout2 0 0 0 cvdd cvdd cnor2 sky130_fd_sc_hd__nor2_1

.control
save v(clk) v(xdut.ramp1) v(xdut.ramp2) v(xdut.vth) v(xdut.ph1) v(xdut.ph2) v(xdut.s) v(xdut.r)
save i(vpic) i(vpith) v(pvth) v(cinp) i(vcin) v(cosweep) v(cout2)

* run the supply range at this corner's process and temperature
alterparam vdd=1.62
reset
tran 5n 22u
wrdata breakdown_162.txt v(clk) v(xdut.ramp1) v(xdut.ramp2) v(xdut.vth) v(xdut.ph1) v(xdut.ph2) v(xdut.s) v(xdut.r)
wrdata probe_162.txt i(vpic) i(vpith) v(pvth) v(cinp) i(vcin) v(cosweep) v(cout2)
alterparam vdd=1.80
reset
tran 5n 22u
wrdata breakdown_180.txt v(clk) v(xdut.ramp1) v(xdut.ramp2) v(xdut.vth) v(xdut.ph1) v(xdut.ph2) v(xdut.s) v(xdut.r)
wrdata probe_180.txt i(vpic) i(vpith) v(pvth) v(cinp) i(vcin) v(cosweep) v(cout2)
alterparam vdd=1.98
reset
tran 5n 22u
wrdata breakdown_198.txt v(clk) v(xdut.ramp1) v(xdut.ramp2) v(xdut.vth) v(xdut.ph1) v(xdut.ph2) v(xdut.s) v(xdut.r)
wrdata probe_198.txt i(vpic) i(vpith) v(pvth) v(cinp) i(vcin) v(cosweep) v(cout2)
.endc
.end
