v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input two-stage comparator} 0 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -600 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -560 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -300 -520 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -300 -480 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -300 -440 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MTAIL
L=8
W=0.42
nf=1
mult=224
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {tail, 224 x unit width at L=8, about 9.5 uA at tt and 7.4 uA at ss cold} 290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=MINP
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l11 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l12 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l14 sig_type=std_logic lab=TAIL}
T {input pair, LVT for headroom at 0.44 V and 1.62 V. Body on TAIL: with the well at VDD the body effect made the ramp's load fall with VDD} 190 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MINN
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l15 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l16 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l18 sig_type=std_logic lab=TAIL}
T {input pair, matches MINP} 490 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=MLOAD1
L=1
W=5.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l19 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l20 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {mirror load, same type, L and current density as MGAIN, so X trips the second stage at balance and the offset stays off the supply} 190 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MLOAD2
L=1
W=5.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l23 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l24 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {mirror load, matches MLOAD1} 490 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=MGAIN
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l27 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l28 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {second stage, LVT so it trips at a low X, small gate to keep X light} 790 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MSRC
L=8
W=0.42
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l31 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {second-stage load, 20 units at L=8, about 0.85 uA: only the slow falling edge needs it} 790 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=MOUTP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l35 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l36 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {output inverter, minimum size to keep Y light} 1090 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MOUTN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l40 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {output inverter} 1090 -270 0 0 0.2 0.2 {}
C {devices/capa.sym} -2000 -2000 0 0 {name=CWIRE1
m=1
value=2f}
C {devices/lab_pin.sym} -2000 -2030 0 0 {name=lwire1a lab=TAIL}
C {devices/lab_pin.sym} -2000 -1970 0 0 {name=lwire1b lab=VSS}
T {estimated wire load} -1960 -1960 0 0 0.2 0.2 {}
C {devices/capa.sym} -1700 -2000 0 0 {name=CWIRE2
m=1
value=2f}
C {devices/lab_pin.sym} -1700 -2030 0 0 {name=lwire2a lab=X}
C {devices/lab_pin.sym} -1700 -1970 0 0 {name=lwire2b lab=VSS}
T {estimated wire load} -1660 -1960 0 0 0.2 0.2 {}
C {devices/capa.sym} -1400 -2000 0 0 {name=CWIRE3
m=1
value=2f}
C {devices/lab_pin.sym} -1400 -2030 0 0 {name=lwire3a lab=Y}
C {devices/lab_pin.sym} -1400 -1970 0 0 {name=lwire3b lab=VSS}
T {estimated wire load} -1360 -1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -2000 0 0 {name=MWELL L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=4 ps=8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -2030 0 0 {name=lwell1a lab=VSS}
C {devices/lab_pin.sym} -1120 -2000 0 0 {name=lwell1g lab=VSS}
C {devices/lab_pin.sym} -1080 -2000 0 0 {name=lwell1c lab=VSS}
C {devices/lab_pin.sym} -1080 -1970 0 0 {name=lwell1b lab=TAIL}
T {junction of the input pair's n-well (about 6 x 6 um) to the substrate, as the n+ source junction of equal zero-bias capacitance. The kit's well diodes stopped the transient when the start-up kick drove TAIL below VSS} -1060 -1960 0 0 0.2 0.2 {}
