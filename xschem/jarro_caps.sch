v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {JARRO ramp capacitors} -400 -800 0 0 0.6 0.6 {}
T {C_X1 and C_X2 join their ramps in the 32 kHz range and are held at VSS in the 1 MHz range, so they never float.} -400 -740 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -660 0 0 {name=p1 lab=RAMP1}
C {devices/iopin.sym} -400 -620 0 0 {name=p2 lab=RAMP2}
C {devices/ipin.sym} -400 -580 0 0 {name=p3 lab=PH1}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=PH2}
C {devices/ipin.sym} -400 -500 0 0 {name=p5 lab=RANGE}
C {devices/ipin.sym} -400 -460 0 0 {name=p6 lab=RANGEB}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C1 model=cap_mim_m3_1 W=27.23 L=27.23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=RAMP1}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=VSS}
T {27.23 x 27.23: 1.49 pF, sized so the ramp with the comparator input, SUM charge and wire gives 1.000 MHz at code 64 at tt} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C2 model=cap_mim_m3_1 W=27.23 L=27.23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l3 lab=RAMP2}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l4 lab=VSS}
T {matches C1} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CX11 model=cap_mim_m3_1 W=27.23 L=27.23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 lab=CX1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 lab=VSS}
T {C_X1 unit 1 of 3, equal to C1} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CX12 model=cap_mim_m3_1 W=27.23 L=27.23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 lab=CX1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CX13 model=cap_mim_m3_1 W=27.23 L=27.23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=CX1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CX21 model=cap_mim_m3_1 W=27.23 L=27.23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=CX2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=VSS}
T {C_X2 unit 1 of 3, equal to C2} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CX22 model=cap_mim_m3_1 W=27.23 L=27.23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l13 lab=CX2}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CX23 model=cap_mim_m3_1 W=27.23 L=27.23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l15 lab=CX2}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MR1
W=1
L=0.15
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=RAMP1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=PH2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}
T {1/0.15: tau about 2 ns at ss -40 C, 12 pA off at ff 85 C; W=0.42 is much slower at ss} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MR2
W=1
L=0.15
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
C {devices/lab_pin.sym} 620 370 0 1 {name=l21 lab=RAMP2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 lab=PH1}
C {devices/lab_pin.sym} 620 430 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l24 lab=VSS}
T {1/0.15: matches MR1} 660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MJ1
W=2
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l25 lab=RAMP1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l26 lab=RANGE}
C {devices/lab_pin.sym} 20 730 0 1 {name=l27 lab=CX1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l28 lab=VSS}
T {joins C_X1 at 32 kHz: 2/0.5 adds 0.1 mV of lag at the ramp and leaks pA into RAMP1 at 1 MHz} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MJ2
W=2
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
C {devices/lab_pin.sym} 620 670 0 1 {name=l29 lab=RAMP2}
C {devices/lab_pin.sym} 580 700 0 0 {name=l30 lab=RANGE}
C {devices/lab_pin.sym} 620 730 0 1 {name=l31 lab=CX2}
C {devices/lab_pin.sym} 620 700 0 1 {name=l32 lab=VSS}
T {matches MJ1} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MH1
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
C {devices/lab_pin.sym} 1220 670 0 1 {name=l33 lab=CX1}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l34 lab=RANGEB}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l36 lab=VSS}
T {holds C_X1 at VSS in the 1 MHz range; off at 32 kHz, where it adds pA of leakage to the ramp} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MH2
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
C {devices/lab_pin.sym} 1820 670 0 1 {name=l37 lab=CX2}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l38 lab=RANGEB}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l40 lab=VSS}
T {matches MH1} 1860 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -400 0 0 {name=CW1
m=1
value=25f}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l41 lab=RAMP1}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l42 lab=VSS}
T {estimated wire load, RAMP1 to comparator} 1240 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -400 0 0 {name=CW2
m=1
value=25f}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l43 lab=RAMP2}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l44 lab=VSS}
T {estimated wire load, RAMP2 to comparator} 1640 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -400 0 0 {name=CW3
m=1
value=10f}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l45 lab=CX1}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l46 lab=VSS}
T {estimated wire load, C_X1 strap to its switch} 2040 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -400 0 0 {name=CW4
m=1
value=10f}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l47 lab=CX2}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l48 lab=VSS}
T {estimated wire load, C_X2 strap to its switch} 2440 -360 0 0 0.2 0.2 {}
