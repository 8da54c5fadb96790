v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch and phase drivers} 0 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -440 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -400 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -300 -360 0 0 {name=p4 lab=R}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=PH1}
C {devices/opin.sym} -300 -280 0 0 {name=p6 lab=PH2}
C {devices/opin.sym} -300 -240 0 0 {name=p7 lab=CLK}
C {sky130_stdcells/nor2_1.sym} 100 -400 0 0 {name=XNORQ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -420 0 0 {name=l8 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 40 -380 0 0 {name=l9 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 160 -400 0 1 {name=l10 sig_type=std_logic lab=Q}
T {R clears Q} 40 -350 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 100 -200 0 0 {name=XNORQN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -220 0 0 {name=l11 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 40 -180 0 0 {name=l12 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l13 sig_type=std_logic lab=QN}
T {S sets Q, QN only feeds back} 40 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 -450 0 0 {name=XPH1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -450 0 0 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 540 -450 0 1 {name=l15 sig_type=std_logic lab=PH1}
T {PH1 is Q inverted in one stage, x2 to speed its slow rising edge} 440 -400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 500 -300 0 0 {name=XQB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -300 0 0 {name=l16 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l17 sig_type=std_logic lab=QB}
T {light first stage keeps the PH2 path close to PH1} 440 -250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 800 -300 0 0 {name=XPH2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 -300 0 0 {name=l18 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l19 sig_type=std_logic lab=PH2}
T {PH2 follows Q, x4 so the extra stage costs under about 100 ps} 740 -250 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 500 -150 0 0 {name=XCLK VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -150 0 0 {name=l20 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l21 sig_type=std_logic lab=CLK}
T {buffer for the flip-flop clock and 50 fF} 440 -100 0 0 0.2 0.2 {}
C {devices/capa.sym} -2000 -2000 0 0 {name=CWIRE1
m=1
value=3f}
C {devices/lab_pin.sym} -2000 -2030 0 0 {name=lwire1a lab=Q}
C {devices/lab_pin.sym} -2000 -1970 0 0 {name=lwire1b lab=VSS}
T {estimated wire load, Q fans out to four cells} -1960 -1960 0 0 0.2 0.2 {}
C {devices/capa.sym} -1700 -2000 0 0 {name=CWIRE2
m=1
value=1f}
C {devices/lab_pin.sym} -1700 -2030 0 0 {name=lwire2a lab=QN}
C {devices/lab_pin.sym} -1700 -1970 0 0 {name=lwire2b lab=VSS}
T {estimated wire load, QN feeds the other NOR only. Keep it: without any linear capacitance on QN, tran 5n runs flipped the latch in one step with S and R both low} -1660 -1960 0 0 0.2 0.2 {}
