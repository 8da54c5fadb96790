v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold ladder} -400 -700 0 0 0.6 0.6 {}
T {VTH = 64 I_u R_L in the 1 MHz range and 64 (I_u / M) (R_L + R_X) in the 32 kHz range.} -400 -640 0 0 0.25 0.25 {}
T {ITH and the VTH sense are steered by switches, so no switch carries the ladder current.} -400 -610 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -520 0 0 {name=p1 lab=ITH}
C {devices/opin.sym} -400 -480 0 0 {name=p2 lab=VTH}
C {devices/iopin.sym} -400 -440 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -400 0 0 {name=p4 lab=RANGE}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=RANGEB}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RD1 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=TL}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=TL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
T {top dummy, both ends at TL} 230 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=RD2 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 460 30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=VSS}
T {bottom dummy, both ends at VSS} 490 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RL1 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 lab=TL}
C {devices/lab_pin.sym} 720 30 0 0 {name=l8 lab=T1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 lab=VSS}
T {R_L segment 1 of 10: W=0.69 L=90.05, 43.0 kOhm at tt, 430 kOhm in all} 750 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=RL2 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l10 lab=T1}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=T2}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 lab=VSS}
T {R_L segment 2 of 10: W=0.69 L=90.05, 43.0 kOhm at tt, 430 kOhm in all} 1010 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=RL3 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l13 lab=T2}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l14 lab=T3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l15 lab=VSS}
T {R_L segment 3 of 10: W=0.69 L=90.05, 43.0 kOhm at tt, 430 kOhm in all} 1270 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RL4 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l16 lab=T3}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l17 lab=T4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=VSS}
T {R_L segment 4 of 10: W=0.69 L=90.05, 43.0 kOhm at tt, 430 kOhm in all} 1530 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=RL5 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l19 lab=T4}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l20 lab=T5}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l21 lab=VSS}
T {R_L segment 5 of 10: W=0.69 L=90.05, 43.0 kOhm at tt, 430 kOhm in all} 1790 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2020 0 0 0 {name=RL6 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l22 lab=T5}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=T6}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l24 lab=VSS}
T {R_L segment 6 of 10: W=0.69 L=90.05, 43.0 kOhm at tt, 430 kOhm in all} 2050 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RL7 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l25 lab=T6}
C {devices/lab_pin.sym} 200 230 0 0 {name=l26 lab=T7}
C {devices/lab_pin.sym} 180 200 0 0 {name=l27 lab=VSS}
T {R_L segment 7 of 10: W=0.69 L=90.05, 43.0 kOhm at tt, 430 kOhm in all} 230 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=RL8 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 170 0 0 {name=l28 lab=T7}
C {devices/lab_pin.sym} 460 230 0 0 {name=l29 lab=T8}
C {devices/lab_pin.sym} 440 200 0 0 {name=l30 lab=VSS}
T {R_L segment 8 of 10: W=0.69 L=90.05, 43.0 kOhm at tt, 430 kOhm in all} 490 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=RL9 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l31 lab=T8}
C {devices/lab_pin.sym} 720 230 0 0 {name=l32 lab=T9}
C {devices/lab_pin.sym} 700 200 0 0 {name=l33 lab=VSS}
T {R_L segment 9 of 10: W=0.69 L=90.05, 43.0 kOhm at tt, 430 kOhm in all} 750 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=RL10 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l34 lab=T9}
C {devices/lab_pin.sym} 980 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 960 200 0 0 {name=l36 lab=VSS}
T {R_L segment 10 of 10: W=0.69 L=90.05, 43.0 kOhm at tt, 430 kOhm in all} 1010 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=RX1 W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l37 lab=TX}
C {devices/lab_pin.sym} 200 530 0 0 {name=l38 lab=X1}
C {devices/lab_pin.sym} 180 500 0 0 {name=l39 lab=VSS}
T {R_X segment 1 of 10: W=0.35, length set to centre 32.768 kHz at code 64 at tt} 230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 460 500 0 0 {name=RX2 W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 470 0 0 {name=l40 lab=X1}
C {devices/lab_pin.sym} 460 530 0 0 {name=l41 lab=X2}
C {devices/lab_pin.sym} 440 500 0 0 {name=l42 lab=VSS}
T {R_X segment 2 of 10: W=0.35, length set to centre 32.768 kHz at code 64 at tt} 490 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 500 0 0 {name=RX3 W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 470 0 0 {name=l43 lab=X2}
C {devices/lab_pin.sym} 720 530 0 0 {name=l44 lab=X3}
C {devices/lab_pin.sym} 700 500 0 0 {name=l45 lab=VSS}
T {R_X segment 3 of 10: W=0.35, length set to centre 32.768 kHz at code 64 at tt} 750 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 980 500 0 0 {name=RX4 W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 470 0 0 {name=l46 lab=X3}
C {devices/lab_pin.sym} 980 530 0 0 {name=l47 lab=X4}
C {devices/lab_pin.sym} 960 500 0 0 {name=l48 lab=VSS}
T {R_X segment 4 of 10: W=0.35, length set to centre 32.768 kHz at code 64 at tt} 1010 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1240 500 0 0 {name=RX5 W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 470 0 0 {name=l49 lab=X4}
C {devices/lab_pin.sym} 1240 530 0 0 {name=l50 lab=X5}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l51 lab=VSS}
T {R_X segment 5 of 10: W=0.35, length set to centre 32.768 kHz at code 64 at tt} 1270 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=RX6 W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l52 lab=X5}
C {devices/lab_pin.sym} 200 730 0 0 {name=l53 lab=X6}
C {devices/lab_pin.sym} 180 700 0 0 {name=l54 lab=VSS}
T {R_X segment 6 of 10: W=0.35, length set to centre 32.768 kHz at code 64 at tt} 230 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 460 700 0 0 {name=RX7 W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 670 0 0 {name=l55 lab=X6}
C {devices/lab_pin.sym} 460 730 0 0 {name=l56 lab=X7}
C {devices/lab_pin.sym} 440 700 0 0 {name=l57 lab=VSS}
T {R_X segment 7 of 10: W=0.35, length set to centre 32.768 kHz at code 64 at tt} 490 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 700 0 0 {name=RX8 W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 670 0 0 {name=l58 lab=X7}
C {devices/lab_pin.sym} 720 730 0 0 {name=l59 lab=X8}
C {devices/lab_pin.sym} 700 700 0 0 {name=l60 lab=VSS}
T {R_X segment 8 of 10: W=0.35, length set to centre 32.768 kHz at code 64 at tt} 750 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 980 700 0 0 {name=RX9 W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 670 0 0 {name=l61 lab=X8}
C {devices/lab_pin.sym} 980 730 0 0 {name=l62 lab=X9}
C {devices/lab_pin.sym} 960 700 0 0 {name=l63 lab=VSS}
T {R_X segment 9 of 10: W=0.35, length set to centre 32.768 kHz at code 64 at tt} 1010 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1240 700 0 0 {name=RX10 W=0.35 L=300.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 670 0 0 {name=l64 lab=X9}
C {devices/lab_pin.sym} 1240 730 0 0 {name=l65 lab=TL}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l66 lab=VSS}
T {R_X segment 10 of 10: W=0.35, length set to centre 32.768 kHz at code 64 at tt} 1270 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MIL
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l67 lab=ITH}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l68 lab=RANGEB}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l69 lab=TL}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l70 lab=VSS}
T {ITH to the top of R_L in the 1 MHz range; 1/0.5 leaks pA at ff_hot against 147 nA of I_TH at 32 kHz} 260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=MIX
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l71 lab=ITH}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l72 lab=RANGE}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l73 lab=TX}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l74 lab=VSS}
T {ITH to the top of R_X in the 32 kHz range} 760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MSL
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l75 lab=SNS}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l76 lab=RANGEB}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l77 lab=TL}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l78 lab=VSS}
T {VTH sense at the top of R_L, carries no DC current} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1100 0 0 {name=MSX
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l79 lab=SNS}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l80 lab=RANGE}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l81 lab=TX}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l82 lab=VSS}
T {VTH sense at the top of R_X} 1760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l83 lab=ITH}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l84 lab=VSS}
T {C_F 30x30 um, about 1.8 pF: R_L C_F about 0.78 us, M times that at 32 kHz} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 1400 0 0 {name=RI W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1370 0 0 {name=l85 lab=SNS}
C {devices/lab_pin.sym} 700 1430 0 0 {name=l86 lab=VTH}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l87 lab=VSS}
T {isolation segment, no DC current: VTH = V(SNS)} 730 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=CI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l88 lab=VTH}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l89 lab=VSS}
T {20x20 um, about 0.8 pF: takes the comparators' kickback} 1240 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1400 0 0 {name=CWIRE1
m=1
value=5f}
C {devices/lab_pin.sym} 1700 1370 0 0 {name=l90 lab=ITH}
C {devices/lab_pin.sym} 1700 1430 0 0 {name=l91 lab=VSS}
T {estimated wire load, strap from the string to C_F} 1740 1440 0 0 0.2 0.2 {}
