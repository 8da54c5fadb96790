JARRO drift bench
.include spice/jarro.spice
.include benches/harness.spi

.param code=64
.csparam supply = {vdd}
vsup vsup 0 {vdd}
.ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 v(xdut.xlatch.q)=0

.control
save v(clk)

* run both ends of the temperature range and the middle
option temp=-40
let stop = 22u * tmul
tran $&step $&stop
wrdata drift_m40.txt v(clk)
option temp=27
let stop = 22u * tmul
tran $&step $&stop
wrdata drift_27.txt v(clk)
option temp=85
let stop = 22u * tmul
tran $&step $&stop
wrdata drift_85.txt v(clk)
echo "vdd = $&supply" > drift.meta
.endc
.end
