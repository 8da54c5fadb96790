JARRO start-up waveform bench
.include spice/jarro.spice
.include benches/harness.spi

* The startup bench's circuit and ramp, saving the threshold and the supply for the datasheet
.param code=64 tramp=1u
.csparam supply = {vdd}
.csparam ramp = {tramp}
vsup vsup 0 pwl(0 0 {tramp} {vdd})

.control
save v(clk) v(xdut.vth) v(vdd)
let stop = ramp + 24u
tran 20n $&stop
wrdata startup_wave.txt v(clk) v(xdut.vth) v(vdd)
echo "vdd = $&supply" > startup_wave.meta
echo "tramp = $&ramp" >> startup_wave.meta
.endc
.end
