v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=VBPC}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=RANGE}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=RANGEB}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA L=20 W=0.42 nf=1 mult=192 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 lab=PA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {192 units: the diode gm against the 25 pF on VBP sets the settling time constant, 1.2 us at tt (1.6 us with the former 128:64 pair)} 230 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MPAC L=2 W=0.42 nf=1 mult=192 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 30 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=VBPC}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l7 lab=PA}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=VDD}
T {mirror cascode: units here sit at the same VSD as in the array} 490 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPB L=20 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {16 units, MPA to MPB is 12:1: fewer gates on VBP, and MPKG charges VGN at start-up} 750 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MPBC L=2 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l13 lab=VGN}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 lab=VBPC}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l15 lab=PB}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDD}
T {as MPAC} 1010 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MN1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 lab=VGN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=VGN}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 lab=VSS}
T {one NMOS unit at 16 I_u: inversion coefficient about 0.1} 1270 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2 L=1 W=10 nf=2 mult=57 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=VGN}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=VRB}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {114 fingers of the MN1 unit, K = 114 x 16/192 = 9.5. Two fingers share a drain to halve the junction on VBP} 1530 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=RB1 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l501 lab=VRX}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l502 lab=VSS}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l503 lab=VSS}
T {ladder segment, R_B = 1 || 1 = 0.5 segment for 192 I_u: VTH follows R_L / R_B} 1790 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2020 0 0 0 {name=RB2 W=0.69 L=90.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l504 lab=VRX}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l505 lab=VSS}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l506 lab=VSS}
T {in parallel with RB1} 2050 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 600 0 0 {name=RBX1 W=0.35 L=74.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 570 0 0 {name=l507 lab=VRB}
C {devices/lab_pin.sym} 1760 630 0 0 {name=l508 lab=VRB1}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l509 lab=VSS}
T {R_BX = 7 R_B in two bars, so I_u falls by M = 8 in the 32 kHz range} 1790 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2020 600 0 0 {name=RBX2 W=0.35 L=74.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l510 lab=VRB1}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l511 lab=VRX}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l512 lab=VSS}
T {second bar of R_BX} 2050 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MBX
W=4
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
C {devices/lab_pin.sym} 2320 570 0 1 {name=l513 lab=VRB}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l514 lab=RANGEB}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l515 lab=VRX}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l516 lab=VSS}
T {shorts R_BX in the 1 MHz range: 4/0.15 is about 100 Ohm at 75 mV, 0.5% of R_B} 2360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPKG L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l31 lab=VGN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l32 lab=SENSE}
C {devices/lab_pin.sym} 220 170 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l81 lab=VDD}
T {charges VGN to 0.7 to 0.8 V while SENSE is low, so MN2 and MNC conduct as soon as the kick ends. L=4 left the settling 1.2 us longer at ss_cold} 230 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=MPC L=20 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 230 0 0 {name=l34 lab=VBPC}
C {devices/lab_pin.sym} 440 200 0 0 {name=l35 lab=VBPC}
C {devices/lab_pin.sym} 480 170 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 480 200 0 0 {name=l37 lab=VDD}
T {4 units at 4 I_u each: VSG exceeds the cascode VSG by 0.18 to 0.33 V} 490 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNC L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l38 lab=VBPC}
C {devices/lab_pin.sym} 700 200 0 0 {name=l39 lab=VGN}
C {devices/lab_pin.sym} 740 230 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 740 200 0 0 {name=l41 lab=VSS}
T {one NMOS unit: 16 I_u} 750 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MPX L=20 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l42 lab=SX}
C {devices/lab_pin.sym} 960 200 0 0 {name=l43 lab=VBP}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l45 lab=VDD}
T {4 mirror units: raise SENSE as the core current nears its final value, soon enough to end the kick before it overshoots} 1010 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l50 lab=START}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l51 lab=SENSE}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l53 lab=VDD}
T {LVT and stronger than MNU, so START rises while SENSE sits a junction above the dipped supply} 1530 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MNS L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l54 lab=START}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l55 lab=VGN}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l57 lab=VSS}
T {holds START low once VGN is up. At W=5 L=1 the charge left on VGN after a dip held START at 0.3 V} 1790 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MNK L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l59 lab=START}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l61 lab=VSS}
T {L=4: helps MN2 pull VBP down while START is high. Without it the settling takes up to 0.6 us longer} 2050 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNKC L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l62 lab=VBPC}
C {devices/lab_pin.sym} 180 400 0 0 {name=l63 lab=START}
C {devices/lab_pin.sym} 220 430 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 0 {name=l65 lab=VSS}
T {weaker than MNK: pulls VBPC down so the cascodes conduct, but more gently so SENSE is pushed less far below ground} 230 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=MCP L=10 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 430 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 440 400 0 0 {name=l67 lab=VBP}
C {devices/lab_pin.sym} 480 370 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 480 400 0 0 {name=l69 lab=VDD}
T {MOS decoupling of VBP to VDD, about 3 pF beside the unit gates} 490 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MCPC L=10 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 700 400 0 0 {name=l71 lab=VBPC}
C {devices/lab_pin.sym} 740 370 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 740 400 0 0 {name=l73 lab=VDD}
T {MOS decoupling of VBPC to VDD, about 1.5 pF} 750 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MNU L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l77 lab=START}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l78 lab=SENSE}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l80 lab=VSS}
T {inverter with MPU, weak so that its threshold sits high} 1270 440 0 0 0.15 0.15 {}
T {Beta-multiplier current reference} -400 -600 0 0 0.25 0.25 {}
T {Each mirror unit (W=0.42 L=20) under VBP and VBPC carries I_u, about 18 nA at tt.} -400 -570 0 0 0.25 0.25 {}
C {devices/capa.sym} -2000 -2000 0 0 {name=CWIRE1
m=1
value=7.5f}
C {devices/lab_pin.sym} -2000 -2030 0 0 {name=lwire1a lab=VGN}
C {devices/lab_pin.sym} -2000 -1970 0 0 {name=lwire1b lab=VSS}
T {estimated wire load, VGN runs to the 114 fingers of MN2} -1960 -1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=MPXC L=2 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l517 lab=SENSE}
C {devices/lab_pin.sym} 960 400 0 0 {name=l518 lab=VBPC}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l519 lab=SX}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l520 lab=VDD}
T {cascode as MPAC, so SENSE sees the current the core carries. Without it MPX held SENSE high while a choked cascode starved the core after a supply dip} 1010 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MDA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l521 lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l521g lab=VSS}
C {devices/lab_pin.sym} 220 630 0 0 {name=l522 lab=PA}
C {devices/lab_pin.sym} 220 600 0 0 {name=l521b lab=VSS}
T {n+ clamp to VSS, its source junction. PA touches only p+ in the well at VDD, and the kick dragged it to -3.2 V at ss_cold through the model's drain charge. The kit's diode models stopped the transient in the kick} 230 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=MDB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l523 lab=VSS}
C {devices/lab_pin.sym} 440 600 0 0 {name=l523g lab=VSS}
C {devices/lab_pin.sym} 480 630 0 0 {name=l524 lab=PB}
C {devices/lab_pin.sym} 480 600 0 0 {name=l523b lab=VSS}
T {as MDA, for PB (-3.7 V unclamped)} 490 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MCS L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l525 lab=VSS}
C {devices/lab_pin.sym} 700 600 0 0 {name=l526 lab=SENSE}
C {devices/lab_pin.sym} 740 630 0 0 {name=l527 lab=VSS}
C {devices/lab_pin.sym} 740 600 0 0 {name=l528 lab=VSS}
T {about 0.2 pF on SENSE, so SENSE stays where a supply dip left it (a junction above the dipped supply) when the supply returns, and START kicks until the core current charges it} 750 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=MPY L=20 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l530a lab=VDD}
C {devices/lab_pin.sym} 960 600 0 0 {name=l530b lab=VBP}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l530c lab=Y}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l530d lab=VDD}
T {2 units as MPA but with no cascode. Against MPXC they tell a choked cascode, which left SENSE high while VBPC sat above VBP after a 0.45 V dip} 1010 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MNY1 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l531a lab=Y}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l531b lab=Y}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l531c lab=VSS}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l531d lab=VSS}
T {diode of the 2-unit copy} 1270 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNY2 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l532a lab=SENSE}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l532b lab=Y}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l532c lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l532d lab=VSS}
T {pulls SENSE down with 2 I_u against the 4 I_u of MPXC, so SENSE falls only while the cascodes carry less than half} 1530 640 0 0 0.15 0.15 {}
