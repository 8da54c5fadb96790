* Short merged netlist with OUT 2% above the device-a-unit one (0.357 fF against 0.35 fF)
.subckt cell VDD VSS BIAS CAS EN OUT
X0 VDD BIAS D VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=20 mult=3 m=3
X1 D CAS x1/n VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=2 mult=3 m=3
X2 OUT EN x1/n VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=2.6 as=0.6 ps=2.6 w=2
+ l=0.5
C0 D VDD 1.5f
C1 OUT VSS 0.257f
C2 BIAS VDD 0.0005p
C3 x1/n OUT 0.1f
C4 VSS VDD 9.6f $ **FLOATING
C5 CAS VSS 0.2f
C6 EN VSS 0.3f
.ends
