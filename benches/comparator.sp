JARRO comparator bench
.include spice/jarro.spice
.include benches/harness.spi

* Comparator delay in place: each ramp from its own mirror and capacitor,
* VTH through the ladder, the latch input as load.
.param code=64
.csparam supply = {vdd}
vsup vsup 0 {vdd}
.ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 v(xdut.xlatch.q)=0

.control
save v(xdut.ramp1) v(xdut.ramp2) v(xdut.vth) v(xdut.s) v(xdut.r)
alterparam code=0
reset
tran 1n 36u
wrdata comparator_0.txt v(xdut.ramp1) v(xdut.ramp2) v(xdut.vth) v(xdut.s) v(xdut.r)
alterparam code=64
reset
tran 1n 9u
wrdata comparator_64.txt v(xdut.ramp1) v(xdut.ramp2) v(xdut.vth) v(xdut.s) v(xdut.r)
alterparam code=127
reset
tran 1n 7u
wrdata comparator_127.txt v(xdut.ramp1) v(xdut.ramp2) v(xdut.vth) v(xdut.s) v(xdut.r)
echo "vdd = $&supply" > comparator.meta
.endc
.end
