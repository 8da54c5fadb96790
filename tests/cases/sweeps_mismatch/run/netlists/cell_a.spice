* Test netlist: every group with mult
.subckt cell_a vdd bias out
XM1 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 mult=16 m=16
.ends
