* JARRO model blocks: crossing to phase change with the ramps forced by the bench

.include benches/model/core.spi

* ramps from the bench (vramp1, vramp2) through 100 Ohm, the switches still on them
rramp1 ramp1_source ramp1 100
rramp2 ramp2_source ramp2 100

* latch from the comparators
xlatch vdd 0 compare1 compare2 ph1 ph2 clk jarro_latch

* clock load
xsampler clk 0 0 0 vdd vdd sampled sky130_fd_sc_hd__dfxtp_1
cclock clk 0 50f

.ic v(xlatch.q)=1
