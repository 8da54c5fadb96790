JARRO brownout bench
.include spice/jarro.spice
.include benches/harness.spi

* Four 20 us dips with 1 us edges, each followed by a recovery window that
* ends at the next dip: 40 us at 1 MHz, 600 us at 32 kHz (200 us and a
* dozen periods). A run with fewer dips (dips = 1 to 3) stops at the end of
* its last window.
.param code=64 dips=4
.param level0=0.3 level1=0.45 level2=0.6 level3=0.9
.param tedge=1u tdip=20u
.param twindow={range > 0.5 ? 600u : 40u}
.param start0={12u*tscale}
.param start1={start0+2*tedge+tdip+twindow}
.param start2={start1+2*tedge+tdip+twindow}
.param start3={start2+2*tedge+tdip+twindow}
.param tend={dips > 3.5 ? start3+2*tedge+tdip+twindow : (dips > 2.5 ? start3 : (dips > 1.5 ? start2 : start1))}

* time the supply is back at 1.62 V on each rising edge
.param back0={start0+tedge+tdip+tedge*(1.62-level0)/(vdd-level0)}
.param back1={start1+tedge+tdip+tedge*(1.62-level1)/(vdd-level1)}
.param back2={start2+tedge+tdip+tedge*(1.62-level2)/(vdd-level2)}
.param back3={start3+tedge+tdip+tedge*(1.62-level3)/(vdd-level3)}

vsup vsup 0 pwl(0 {vdd}
+ {start0} {vdd} {start0+tedge} {level0} {start0+tedge+tdip} {level0} {start0+2*tedge+tdip} {vdd}
+ {start1} {vdd} {start1+tedge} {level1} {start1+tedge+tdip} {level1} {start1+2*tedge+tdip} {vdd}
+ {start2} {vdd} {start2+tedge} {level2} {start2+tedge+tdip} {level2} {start2+2*tedge+tdip} {vdd}
+ {start3} {vdd} {start3+tedge} {level3} {start3+tedge+tdip} {level3} {start3+2*tedge+tdip} {vdd})
.ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 v(xdut.xlatch.q)=0

.csparam supply = {vdd}
.csparam count = {dips}
.csparam stop = {tend}
.csparam l0 = {level0}
.csparam l1 = {level1}
.csparam l2 = {level2}
.csparam l3 = {level3}
.csparam s0 = {start0}
.csparam s1 = {start1}
.csparam s2 = {start2}
.csparam s3 = {start3}
.csparam b0 = {back0}
.csparam b1 = {back1}
.csparam b2 = {back2}
.csparam b3 = {back3}

.control
save v(clk)
tran $&step $&stop
wrdata brownout.txt v(clk)
echo "vdd = $&supply" > brownout.meta
echo "dips = $&count" >> brownout.meta
echo "dip0_level = $&l0" >> brownout.meta
echo "dip0_start = $&s0" >> brownout.meta
echo "dip0_return = $&b0" >> brownout.meta
echo "dip1_level = $&l1" >> brownout.meta
echo "dip1_start = $&s1" >> brownout.meta
echo "dip1_return = $&b1" >> brownout.meta
echo "dip2_level = $&l2" >> brownout.meta
echo "dip2_start = $&s2" >> brownout.meta
echo "dip2_return = $&b2" >> brownout.meta
echo "dip3_level = $&l3" >> brownout.meta
echo "dip3_start = $&s3" >> brownout.meta
echo "dip3_return = $&b3" >> brownout.meta
.endc
.end
