* JARRO top level

.subckt jarro VDD VSS TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] RANGE CLK

* trim complements
xtrimb6 TRIM[6] VSS VSS VDD VDD TRIMB[6] sky130_fd_sc_hd__inv_1
xtrimb5 TRIM[5] VSS VSS VDD VDD TRIMB[5] sky130_fd_sc_hd__inv_1
xtrimb4 TRIM[4] VSS VSS VDD VDD TRIMB[4] sky130_fd_sc_hd__inv_1
xtrimb3 TRIM[3] VSS VSS VDD VDD TRIMB[3] sky130_fd_sc_hd__inv_1
xtrimb2 TRIM[2] VSS VSS VDD VDD TRIMB[2] sky130_fd_sc_hd__inv_1
xtrimb1 TRIM[1] VSS VSS VDD VDD TRIMB[1] sky130_fd_sc_hd__inv_1
xtrimb0 TRIM[0] VSS VSS VDD VDD TRIMB[0] sky130_fd_sc_hd__inv_1

* range complement
xrangeb RANGE VSS VSS VDD VDD RANGEB sky130_fd_sc_hd__inv_1

* reference and charging current
xbias VDD VSS VBP VBPC RANGE RANGEB jarro_bias
xmirror VDD VSS VBP VBPC
+ TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ TRIMB[6] TRIMB[5] TRIMB[4] TRIMB[3] TRIMB[2] TRIMB[1] TRIMB[0]
+ PH1 PH2 ITH RAMP1 RAMP2 jarro_mirror

* threshold and timing capacitors
xladder ITH VTH VSS RANGE RANGEB jarro_ladder
xcaps RAMP1 RAMP2 PH1 PH2 RANGE RANGEB VSS jarro_caps

* comparators and latch
xcomparator1 VDD VSS VBP RAMP1 VTH S jarro_comparator
xcomparator2 VDD VSS VBP RAMP2 VTH R jarro_comparator
xlatch VDD VSS S R PH1 PH2 CLK jarro_latch

* estimated wire loads between blocks
* VBP and VBPC run the length of the unit array to both comparators.
cwire_vbp VBP VSS 30f
cwire_vbpc VBPC VSS 25f
cwire_ith ITH VSS 5f
cwire_vth VTH VSS 15f
cwire_ramp1 RAMP1 VSS 8f
cwire_ramp2 RAMP2 VSS 8f
cwire_ph1 PH1 VSS 10f
cwire_ph2 PH2 VSS 10f
cwire_range RANGE VSS 10f
cwire_rangeb RANGEB VSS 15f
cwire_s S VSS 4f
cwire_r R VSS 4f

.ends jarro
