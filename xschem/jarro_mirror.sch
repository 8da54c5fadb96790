v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {JARRO charging mirror} -400 -1400 0 0 0.6 0.6 {}
T {Each group of units is one device with mult=N. The drawn core is extracted with its parallel units merged, so a group keeps one mismatch draw there too.} -400 -1330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -1120 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -400 -1080 0 0 {name=p4 lab=VBPC}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=TRIM[6:0]}
C {devices/ipin.sym} -400 -1000 0 0 {name=p6 lab=TRIMB[6:0]}
C {devices/ipin.sym} -400 -960 0 0 {name=p7 lab=PH1}
C {devices/ipin.sym} -400 -920 0 0 {name=p8 lab=PH2}
C {devices/opin.sym} -400 -880 0 0 {name=p9 lab=ITH}
C {devices/opin.sym} -400 -840 0 0 {name=p10 lab=RAMP1}
C {devices/opin.sym} -400 -800 0 0 {name=p11 lab=RAMP2}
T {N_0 = 24 fixed units} -40 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=MF
W=0.42
L=20
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l3 lab=FD}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l4 lab=VDD}
T {unit 0.42/20: I_u = 18 nA, long L for matching and low gm noise} 60 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MFC
W=0.42
L=2
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l5 lab=FD}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l6 lab=VBPC}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l7 lab=SUM}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l8 lab=VDD}
T {cascode 0.42/2: raises output resistance, keeps V_SD small} 60 -960 0 0 0.2 0.2 {}
T {trim bit 0, 1 unit} 360 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1100 0 0 {name=MB0
W=0.42
L=20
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
C {devices/lab_pin.sym} 420 -1130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 420 -1070 0 1 {name=l11 lab=B0D}
C {devices/lab_pin.sym} 420 -1100 0 1 {name=l12 lab=VDD}
T {unit 0.42/20, as N_0} 460 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1000 0 0 {name=MB0C
W=0.42
L=2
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
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l13 lab=B0D}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l14 lab=VBPC}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l15 lab=BIT[0]}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l16 lab=VDD}
T {cascode 0.42/2, as N_0} 460 -960 0 0 0.2 0.2 {}
T {trim bit 1, 2 units} 760 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1100 0 0 {name=MB1
W=0.42
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1130 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 780 -1100 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 820 -1070 0 1 {name=l19 lab=B1D}
C {devices/lab_pin.sym} 820 -1100 0 1 {name=l20 lab=VDD}
T {unit 0.42/20, as N_0} 860 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=MB1C
W=0.42
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1030 0 1 {name=l21 lab=B1D}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l22 lab=VBPC}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l23 lab=BIT[1]}
C {devices/lab_pin.sym} 820 -1000 0 1 {name=l24 lab=VDD}
T {cascode 0.42/2, as N_0} 860 -960 0 0 0.2 0.2 {}
T {trim bit 2, 4 units} 1160 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1100 0 0 {name=MB2
W=0.42
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1130 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 1220 -1070 0 1 {name=l27 lab=B2D}
C {devices/lab_pin.sym} 1220 -1100 0 1 {name=l28 lab=VDD}
T {unit 0.42/20, as N_0} 1260 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MB2C
W=0.42
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1030 0 1 {name=l29 lab=B2D}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l30 lab=VBPC}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=l31 lab=BIT[2]}
C {devices/lab_pin.sym} 1220 -1000 0 1 {name=l32 lab=VDD}
T {cascode 0.42/2, as N_0} 1260 -960 0 0 0.2 0.2 {}
T {trim bit 3, 8 units} 1560 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1100 0 0 {name=MB3
W=0.42
L=20
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1130 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1580 -1100 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 1620 -1070 0 1 {name=l35 lab=B3D}
C {devices/lab_pin.sym} 1620 -1100 0 1 {name=l36 lab=VDD}
T {unit 0.42/20, as N_0} 1660 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1000 0 0 {name=MB3C
W=0.42
L=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1030 0 1 {name=l37 lab=B3D}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l38 lab=VBPC}
C {devices/lab_pin.sym} 1620 -970 0 1 {name=l39 lab=BIT[3]}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l40 lab=VDD}
T {cascode 0.42/2, as N_0} 1660 -960 0 0 0.2 0.2 {}
T {trim bit 4, 16 units} 1960 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1100 0 0 {name=MB4
W=0.42
L=20
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -1130 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1980 -1100 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 2020 -1070 0 1 {name=l43 lab=B4D}
C {devices/lab_pin.sym} 2020 -1100 0 1 {name=l44 lab=VDD}
T {unit 0.42/20, as N_0} 2060 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1000 0 0 {name=MB4C
W=0.42
L=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -1030 0 1 {name=l45 lab=B4D}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l46 lab=VBPC}
C {devices/lab_pin.sym} 2020 -970 0 1 {name=l47 lab=BIT[4]}
C {devices/lab_pin.sym} 2020 -1000 0 1 {name=l48 lab=VDD}
T {cascode 0.42/2, as N_0} 2060 -960 0 0 0.2 0.2 {}
T {trim bit 5, 32 units} 2360 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1100 0 0 {name=MB5
W=0.42
L=20
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -1130 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2380 -1100 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 2420 -1070 0 1 {name=l51 lab=B5D}
C {devices/lab_pin.sym} 2420 -1100 0 1 {name=l52 lab=VDD}
T {unit 0.42/20, as N_0} 2460 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1000 0 0 {name=MB5C
W=0.42
L=2
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -1030 0 1 {name=l53 lab=B5D}
C {devices/lab_pin.sym} 2380 -1000 0 0 {name=l54 lab=VBPC}
C {devices/lab_pin.sym} 2420 -970 0 1 {name=l55 lab=BIT[5]}
C {devices/lab_pin.sym} 2420 -1000 0 1 {name=l56 lab=VDD}
T {cascode 0.42/2, as N_0} 2460 -960 0 0 0.2 0.2 {}
T {trim bit 6, 64 units} 2760 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1100 0 0 {name=MB6
W=0.42
L=20
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -1130 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2780 -1100 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 2820 -1070 0 1 {name=l59 lab=B6D}
C {devices/lab_pin.sym} 2820 -1100 0 1 {name=l60 lab=VDD}
T {unit 0.42/20, as N_0} 2860 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1000 0 0 {name=MB6C
W=0.42
L=2
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -1030 0 1 {name=l61 lab=B6D}
C {devices/lab_pin.sym} 2780 -1000 0 0 {name=l62 lab=VBPC}
C {devices/lab_pin.sym} 2820 -970 0 1 {name=l63 lab=BIT[6]}
C {devices/lab_pin.sym} 2820 -1000 0 1 {name=l64 lab=VDD}
T {cascode 0.42/2, as N_0} 2860 -960 0 0 0.2 0.2 {}
T {N_L = 64 threshold units} 3160 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1100 0 0 {name=MH
W=0.42
L=20
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -1130 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 3180 -1100 0 0 {name=l66 lab=VBP}
C {devices/lab_pin.sym} 3220 -1070 0 1 {name=l67 lab=HD}
C {devices/lab_pin.sym} 3220 -1100 0 1 {name=l68 lab=VDD}
T {unit 0.42/20: I_u = 18 nA, long L for matching and low gm noise} 3260 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1000 0 0 {name=MHC
W=0.42
L=2
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -1030 0 1 {name=l69 lab=HD}
C {devices/lab_pin.sym} 3180 -1000 0 0 {name=l70 lab=VBPC}
C {devices/lab_pin.sym} 3220 -970 0 1 {name=l71 lab=ITH}
C {devices/lab_pin.sym} 3220 -1000 0 1 {name=l72 lab=VDD}
T {cascode 0.42/2: raises output resistance, keeps V_SD small} 3260 -960 0 0 0.2 0.2 {}
T {array end dummies, off} 3760 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1100 0 0 {name=MDU
W=0.42
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -1130 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 3780 -1100 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 3820 -1070 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 3820 -1100 0 1 {name=l76 lab=VDD}
T {dummy unit, gate and drain at VDD} 3860 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1000 0 0 {name=MDC
W=0.42
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -1030 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 3780 -1000 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 3820 -970 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 3820 -1000 0 1 {name=l80 lab=VDD}
T {dummy cascode, gate and drain at VDD} 3860 -960 0 0 0.2 0.2 {}
T {trim switches: bit to SUM when TRIM high, to VSS when TRIMB high} 360 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MT[6:0]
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
C {devices/lab_pin.sym} 420 -730 0 1 {name=l81 lab=SUM}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l82 lab=TRIM[6:0]}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l83 lab=BIT[6:0]}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l84 lab=VSS}
T {2/0.5: W = 0.42 starved bits 5 and 6 at ss -40 C; 8 pA off at ff 85 C} 460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MD[6:0]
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
C {devices/lab_pin.sym} 820 -730 0 1 {name=l85 lab=BIT[6:0]}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l86 lab=TRIMB[6:0]}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l88 lab=VSS}
T {2/0.5: as MT, keeps off units biased into VSS} 860 -660 0 0 0.2 0.2 {}
T {steering switches} 1560 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -700 0 0 {name=MS1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l89 lab=SUM}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l90 lab=PH1}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l91 lab=RAMP1}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l92 lab=VSS}
T {LVT 1/0.15: passes 2.7 uA up to a 0.74 V ramp at ss 1.62 V, about 1 fC into the ramp, about 80 pA off at ff 85 C} 1660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -700 0 0 {name=MS2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l93 lab=SUM}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l94 lab=PH2}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l95 lab=RAMP2}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l96 lab=VSS}
T {LVT 1/0.15: matches MS1} 2060 -660 0 0 0.2 0.2 {}
