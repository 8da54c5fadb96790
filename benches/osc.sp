JARRO osc bench
.include spice/jarro.spice
.include benches/harness.spi

.param code=64
.csparam supply = {vdd}
vsup vsup 0 {vdd}
.ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 v(xdut.xlatch.q)=0

.control
save v(clk) i(vsup) v(xdut.vth)
let stop = 26u * tmul
tran $&step $&stop
wrdata osc.txt v(clk) i(vsup) v(xdut.vth)
echo "vdd = $&supply" > osc.meta
.endc
.end
