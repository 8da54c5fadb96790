* JARRO model blocks: ramps charged with the latch set and reset from the bench

.include benches/model/core.spi

* latch set and reset every half period through 1 kOhm, 1 ns edges
vset set_source 0 PULSE(0 {vdd} {half} 1n 1n {20n*tscale} {2*half})
vreset reset_source 0 PULSE(0 {vdd} {2*half} 1n 1n {20n*tscale} {2*half})
rset set_source set 1k
rreset reset_source reset 1k
xlatch vdd 0 set reset ph1 ph2 clk jarro_latch

* clock load
xsampler clk 0 0 0 vdd vdd sampled sky130_fd_sc_hd__dfxtp_1
cclock clk 0 50f

.ic v(ramp1)=0 v(ramp2)=0 v(xlatch.q)=0
