JARRO trim bench
.include spice/jarro.spice
.include benches/harness.spi

.param code=0
.csparam supply = {vdd}
vsup vsup 0 {vdd}
.ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 v(xdut.xlatch.q)=0

.control
save v(clk)

* run both code ends
alterparam code=0
reset
let stop = 70u * tmul
tran $&step $&stop
wrdata trim_0.txt v(clk)
alterparam code=127
reset
let stop = 16u * tmul
tran $&step $&stop
wrdata trim_127.txt v(clk)
echo "vdd = $&supply" > trim.meta
.endc
.end
