* Test netlist: merged groups with and without mult
.subckt cell_b vdd bias out
X0 vdd bias a vdd sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=20 M=64
X1 a bias out vdd sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=2
+ M=8
X2 vdd bias b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 mult=24 m=24
X3 b bias out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=1
R1 out vdd 1k m=4
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 M=160
.ends
