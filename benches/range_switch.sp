JARRO range switch bench
.include spice/jarro.spice
.include benches/harness.spi

* Runs settled at 1 MHz, switches to 32 kHz at t_up and back at t_down, with
* 1 ns edges on RANGE. The 500 us at 32 kHz hold the bias's fall, up to about
* 200 us, and a dozen periods. The whole record steps at 20 ns.
.param code=64

* The last definition of a parameter wins in ngspice, so t_up and t_down
* follow the harness, whose own values lie seconds out.
.param t_up=12u t_down=512u
.csparam supply = {vdd}
.csparam up = {t_up + 0.5n}
.csparam down = {t_down + 0.5n}
.csparam stop = {t_down + 40u}
vsup vsup 0 {vdd}
.ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 v(xdut.xlatch.q)=0

.control
* stop at once if the harness's values won
if $&down > 1m
  echo "error: RANGE falls at $&down s, not within the bench's record"
  quit 1
end

save v(clk)
tran 20n $&stop
wrdata range_switch.txt v(clk)
echo "vdd = $&supply" > range_switch.meta
echo "edge_up = $&up" >> range_switch.meta
echo "edge_down = $&down" >> range_switch.meta
.endc
.end
