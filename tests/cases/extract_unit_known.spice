* Short device-a-unit netlist of the same cell
.subckt cell VDD VSS BIAS CAS EN OUT
X0 VDD BIAS d VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=20
X1 d BIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=20
X2 VDD BIAS d VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=20
X3 d CAS x1_n VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=2
X4 x1_n CAS d VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=2
X5 d CAS x1_n VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=2
X6 x1_n EN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=2.6 as=0.6 ps=2.6 w=2 l=0.5
Cw0 d VDD 1.0e-15
Cw1 VDD d 5e-16
Cw2 OUT VSS 2.5e-16
Cw3 BIAS VDD 5e-16
Cw4 OUT x1_n 1e-16
Cw5 VDD VSS 9.6e-15
Cw6 CAS VSS 2e-16
Cw7 EN VSS 3e-16
.ends
