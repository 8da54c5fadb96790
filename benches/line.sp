JARRO line bench
.include spice/jarro.spice
.include benches/harness.spi

.param code=64
vsup vsup 0 {vdd}
.ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 v(xdut.xlatch.q)=0

.control
save v(clk)

* run the supply range at this corner's process and temperature
alterparam vdd=1.62
reset
let stop = 22u * tmul
tran $&step $&stop
wrdata line_162.txt v(clk)
alterparam vdd=1.80
reset
let stop = 22u * tmul
tran $&step $&stop
wrdata line_180.txt v(clk)
alterparam vdd=1.98
reset
let stop = 22u * tmul
tran $&step $&stop
wrdata line_198.txt v(clk)
.endc
.end
