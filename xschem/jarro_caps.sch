v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {JARRO ramp capacitors} -400 -800 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=RAMP1}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=RAMP2}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=PH1}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=PH2}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C1 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=RAMP1}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=VSS}
T {27.25 x 27.25: 1.49 pF, sized so the ramp with the comparator input, SUM charge and wire gives 1.000 MHz at code 64 at tt. c0 is the capm top plate, c1 the met3 bottom plate on VSS} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C2 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l3 lab=RAMP2}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l4 lab=VSS}
T {27.25 x 27.25: 1.49 pF, sized so the ramp with the comparator input, SUM charge and wire gives 1.000 MHz at code 64 at tt. c0 is the capm top plate, c1 the met3 bottom plate on VSS} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MR1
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
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=RAMP1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=PH2}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=VSS}
T {1/0.15: tau about 2 ns at ss -40 C, 12 pA off at ff 85 C; W=0.42 is much slower at ss} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MR2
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
C {devices/lab_pin.sym} 620 -180 0 1 {name=l9 lab=RAMP2}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l10 lab=PH1}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l12 lab=VSS}
T {1/0.15: matches MR1} 660 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -400 0 0 {name=CW1
m=1
value=25f
}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l13 lab=RAMP1}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l14 lab=VSS}
T {estimated wire load, RAMP1 to comparator} 1240 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -400 0 0 {name=CW2
m=1
value=25f
}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l15 lab=RAMP2}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l16 lab=VSS}
T {estimated wire load, RAMP2 to comparator} 1640 -360 0 0 0.2 0.2 {}
