JARRO startup bench
.include spice/jarro.spice
.include benches/harness.spi

* Supply ramps from 0 V to vdd in tramp; no initial conditions.
.param code=64 tramp=100u
.csparam supply = {vdd}
.csparam ramp = {tramp}
vsup vsup 0 pwl(0 0 {tramp} {vdd})

.control
save v(clk)
let stop = ramp + 36u * tmul
tran $&step $&stop
wrdata startup.txt v(clk)
echo "vdd = $&supply" > startup.meta
echo "tramp = $&ramp" >> startup.meta
.endc
.end
