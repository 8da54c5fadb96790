v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ITH}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=VTH}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RD1 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=ITH}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=ITH}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
T {top dummy: both ends at ITH} 230 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=RD2 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 460 30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=VSS}
T {bottom dummy: both ends at VSS} 490 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RL1 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 lab=ITH}
C {devices/lab_pin.sym} 720 30 0 0 {name=l8 lab=T1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 lab=VSS}
T {segment 1 of 10: W=1 L=131, about 43 kOhm, R_L about 430 kOhm} 750 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=RL2 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l10 lab=T1}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=T2}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 lab=VSS}
T {segment 2 of 10: W=1 L=131, about 43 kOhm, R_L about 430 kOhm} 1010 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=RL3 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l13 lab=T2}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l14 lab=T3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l15 lab=VSS}
T {segment 3 of 10: W=1 L=131, about 43 kOhm, R_L about 430 kOhm} 1270 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RL4 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l16 lab=T3}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l17 lab=T4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=VSS}
T {segment 4 of 10: W=1 L=131, about 43 kOhm, R_L about 430 kOhm} 1530 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=RL5 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l19 lab=T4}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l20 lab=T5}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l21 lab=VSS}
T {segment 5 of 10: W=1 L=131, about 43 kOhm, R_L about 430 kOhm} 1790 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2020 0 0 0 {name=RL6 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l22 lab=T5}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=T6}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l24 lab=VSS}
T {segment 6 of 10: W=1 L=131, about 43 kOhm, R_L about 430 kOhm} 2050 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RL7 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l25 lab=T6}
C {devices/lab_pin.sym} 200 230 0 0 {name=l26 lab=T7}
C {devices/lab_pin.sym} 180 200 0 0 {name=l27 lab=VSS}
T {segment 7 of 10: W=1 L=131, about 43 kOhm, R_L about 430 kOhm} 230 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=RL8 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 170 0 0 {name=l28 lab=T7}
C {devices/lab_pin.sym} 460 230 0 0 {name=l29 lab=T8}
C {devices/lab_pin.sym} 440 200 0 0 {name=l30 lab=VSS}
T {segment 8 of 10: W=1 L=131, about 43 kOhm, R_L about 430 kOhm} 490 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=RL9 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l31 lab=T8}
C {devices/lab_pin.sym} 720 230 0 0 {name=l32 lab=T9}
C {devices/lab_pin.sym} 700 200 0 0 {name=l33 lab=VSS}
T {segment 9 of 10: W=1 L=131, about 43 kOhm, R_L about 430 kOhm} 750 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=RL10 W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l34 lab=T9}
C {devices/lab_pin.sym} 980 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 960 200 0 0 {name=l36 lab=VSS}
T {segment 10 of 10: W=1 L=131, about 43 kOhm, R_L about 430 kOhm} 1010 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 170 0 0 {name=l37 lab=ITH}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l38 lab=VSS}
T {C_F 30x30 um, about 1.8 pF: R_L C_F about 0.78 us} 1270 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RI W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l39 lab=ITH}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l40 lab=VTH}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l41 lab=VSS}
T {isolation segment, no DC current: VTH = V(ITH)} 1530 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 200 0 0 {name=CI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l42 lab=VTH}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l43 lab=VSS}
T {20x20 um, about 0.8 pF: takes the comparators' kickback} 1790 240 0 0 0.15 0.15 {}
T {Threshold ladder} -400 -600 0 0 0.25 0.25 {}
T {VTH = 64 I_u R_L at DC.} -400 -570 0 0 0.25 0.25 {}
C {devices/capa.sym} -2000 -2000 0 0 {name=CWIRE1
m=1
value=5f}
C {devices/lab_pin.sym} -2000 -2030 0 0 {name=lwire1a lab=ITH}
C {devices/lab_pin.sym} -2000 -1970 0 0 {name=lwire1b lab=VSS}
T {estimated wire load, strap from the string to C_F} -1960 -1960 0 0 0.2 0.2 {}
