# JARRO design notes

Each entry is a failure met while building the circuit, with its cause and the fix. Entries up to the drawn core give figures from the schematic netlists. Later entries give figures from the whole circuit with the charging mirror simulated as its drawn and extracted layout and every other block as its schematic, and name their runs.

## Bias

**Cascode bias collapsed.** The first cascode-bias branch was a series stack of five units on one NMOS unit. A stack of five is five times weaker than one unit, so VBPC fell to 14 mV. The branch is now four units in parallel, diode-connected.

**Start-up leg drew static current.** An always-on PMOS stack on START drew 130 nA, and its switching point sat within 30 mV of the running VGN. START is now driven from SENSE, which mirror units pull up and a weak NMOS gated by VBPC pulls down, leaving about 3 nA.

**Operating point failed at ss.** An nfet_01v8 of W = 0.42, L = 20 made the DC solution fail at ss with the supply at 0 V. MNX is W = 0.5.

**Two ports on one wire.** Joining ITH and VTH with a wire in xschem leaves VTH unconnected in the netlist. The ladder isolates VTH with one resistor segment and a capacitor of its own, which carry no DC current.

**Slow settling with the real loads.** With the 215-unit array, the ladder and both comparators on VBP, the threshold current overshot up to 3.5 times after the kick and settled with a 2.3 us time constant shared by VBP, VBPC and VGN, so the bias bench read 11.4 us after a 1 us ramp and 12.1 us after release against 10 us. The slow mode is the 25 pF on VBP against the diode's weak-inversion gm. The diode side now has 128 units (MN2 and R_B scaled to keep I_u), an inverter on SENSE ends the kick as soon as the mirror conducts, and the kick transistors are longer (MNK L = 4, MNKC L = 8). The worst figure is now 6.6 us at ss_cold. A stronger VBPC branch and a 96/96 mirror were tried first and did not help.

**Trapezoidal ringing in the ammeter.** With a strong kick the bench's ammeter current alternated by 2 to 4% from step to step for about 20 us while V(ITH) stayed still. It is integration error in a capacitor loop closed through the 1 Ohm supply resistor. The gentler kick keeps it under about 0.8%.

**Slow release at ss 1.62 V, 85 C.** At the crossing ss_hot_low (ss, 1.62 V, 85 C, resistors and capacitors high) the bias bench read 10.58 us after release against 10 us, and 7.8 us at ss_cold, where it read 6.6 us before the drawn core. While the kick pulls VBP down by about 1 V, MN2's gate-drain capacitance drags VGN to -0.08 V, so MN2 and MNC are still off when SENSE ends the kick. VBP drifts back up, VBPC overshoots, and the current restarts from about half its final value with the loop's 1.9 us time constant. A resistor between the core and the VBP port made it worse (14 to 17 us), because the array still sees the core's output resistance. Removing MCP gave 9.8 us and would cost ripple rejection. Changing the VBPC branch did nothing, and resizing the kick (MNK, MPX) only moved the corners between undershoot and overshoot. A larger diode on its own (256:64) cut the time constant to 1.1 us but started more slowly, because VGN had further to recover. MPKG (W = 0.42, L = 1, gate on SENSE) now holds VGN at 0.7 to 0.8 V during the kick, so MN2 and MNC conduct as soon as it ends. With VGN no longer charged through MPB, the pair is 192:16 (MN1 one unit, MN2 114 fingers, R_B half a segment), which keeps I_u and K = 9.5 and brings the time constant to 1.2 us at tt. The bias draws about 4.15 uA instead of 3.86 uA. Without MPKG the 192:16 pair did not start within 40 us at ss_cold. The figures after the fix are in the crossings record and the sign-off run.

**Negative internal nodes during the kick.** When the kick pulls VBP down, the channel charge of the L = 20 units pulls their cascode nodes below ground in simulation: PB reached -3.4 to -3.9 V and PA -3.2 V, and HD in the drawn array about -1.5 V, for a few hundred nanoseconds, which put up to 4.7 V across MPB's gate and drain. The kit's pfet model puts 40% of the channel charge on the drain in saturation, and PA and PB touch only gates and p+ diffusion in a well at VDD, so nothing in the schematic stops them. A real device would dip by a few tenths of a volt through its overlap capacitance. An n+ junction to VSS now clamps PA and PB (MDA, MDB, each a 1/0.5 nfet with gate and drain on VSS and its source on the node). On copies of the sign-off brownout deck at ss_cold they stay above -0.57 V through the kick after a 0.3 V dip. The kit's diode models (diode_pw2nd_05v5 on PA and PB, the deep n-well diode on TAIL) stopped those transients with "timestep too small" as the kick began, even with PB at only -0.1 V, so the clamps are transistor junctions. HD in the drawn array is a drain node between two devices of the same group and is not clamped, because the array is drawn and its own junctions are extracted. The cause is written here, so the item has left the pending list.

**Reference stuck after a supply dip.** After a 20 us dip to 0.3 V at ss_cold the oscillator ran 10 to 27 times slow for the whole 40 us window, and a dip to 0.45 V never recovered. On return of the supply, VBP and VBPC rise with VDD through their capacitors to VDD, while VGN keeps most of its charge. MN2 then pulls VBP down to its running value within about 30 us, but VBPC, whose branch has one NMOS unit against about 3 pF, stays near 0.95 V, above VBP. The cascodes then carry almost nothing while VBP reads as if the full current flowed. SENSE was a copy of VBP with no cascode, so it stayed high and the kick never fired. The leg now senses the current through a cascode (MPXC), holds SENSE on a 0.2 pF gate capacitor (MCS) so that SENSE stays a junction above the dipped supply when the supply returns, and compares the cascoded copy (4 units) with an uncascoded one (MPY, 2 units, mirrored by MNY1 and MNY2), which catches a choked cascode with VBP at any level. START comes from a stronger LVT inverter (MPU), and MNS is weaker, because at W = 5, L = 1 the charge left on VGN held START at 0.3 V. MNX, the weak pull-down gated by VBPC, is gone: in the 32 kHz range at ff_hot VBPC sits 0.6 V above VGN while running, so MNX sank 12 nA against the 14 nA of MPXC, held SENSE at 1.76 V and let MPU leak about 1 uA, and the supply current rose from 5.1 to 17.3 uA. Three other fixes were tried first and left out: a stronger MNX (L = 4) recovered a 0.3 V dip in 12 us but not a 0.45 V one, an LVT pull-down from SENSE to VBP gated by VBPC was too weak at ss_cold, and a capacitor from VBPC to VSS in place of the one to VDD kept the cascodes open but left the start-up to the loop's own slow growth (29 to 37 us). With the fix, the brownout rows are met at every corner (see the sign-off run). The bias bench settles in 7.7 us at ss_cold instead of 4.9 us, because the kick now lasts until the cascoded current charges the sense capacitor. An intermediate version without the uncascoded copy (MPY) never started after a 100 us ramp at ss_cold once the sense capacitor was under 0.1 pF, because a kick at 0.9 V of supply ended before the supply was up and left the same choked cascode behind.

**Simulation stopped in the kick by the well diode.** G7 asked for the input pair's well junction in the schematic. The sign-off models have no n-well diode, and the deep n-well diode that stood in for it stopped the transient (time step too small at TAIL) in the brownout kick at tt. The well junction is now the n+ source junction of a 1/0.5 nfet (MWELL, 4 um² and 8 um of junction, about the zero-bias capacitance of a 6 x 6 um well), which conducts at about the same forward voltage and clamps TAIL the same way.

## Mirror and caps

**Switches too narrow.** With W = 0.42 nfet_01v8 trim and steering switches, I_C fell by 29% at ss 1.62 V, -40 C with the ramp at 0.65 V, because bits 5 and 6 starved under body effect. Trim and dump switches are now 2/0.5 and the steering switches 1/0.15 low-Vt.

**Simulation time.** With one device a unit (430 units and cascodes) an oscillator run took 160 s at tt. Each group of units is now one kit device with mult=N, which brought it to 27 s. The cost is that a group has one mismatch draw, so the trim's differential nonlinearity under mismatch is pessimistic until the drawn array, which has a device a unit, is extracted.

## Comparator and latch

**Current sources did not scale from the unit.** A pfet of W = 12, L = 4 carried 17 times the unit current instead of 143 times. Every current source is now built of W = 0.42, L = 8 devices with mult=N, which holds the ratio within 0.78 to 1.1 of tt over the corners.

**Regular-Vt input pair had no headroom.** Its VSG is about 1.22 V at ss_cold, so the tail would need more than 1.62 V. The pair is pfet_01v8_lvt (VSG about 0.74 V there).

**Kickback on VTH.** With the pair's body tied to the tail, 8 to 15 mV of kickback reached INN because the gate-to-well capacitance follows the tail. The body is tied to VDD, which brings it to 2 to 5 mV.

**Early trip at ss 85 C and ff_hot.** With W = 1, L = 4 loads D1 rose to about 1.0 V, the input device entered triode near the threshold, and the trip point moved 20 to 30 mV early. The loads are W = 2.

**Ngspice model check outside signoff.** The kit's models stop with "Pclm not positive" at ss unless `set ng_nomodcheck` and `ngbehavior=hsa` are in the start-up file.

**Input load and trip point moved with the supply.** The line breakdown (`make line-breakdown`, doc/line-breakdown.txt) found three causes of the 0.52% that line read at tt once the mirror's estimated wire loads were gone. The input load fell by 5 fF from 1.62 to 1.98 V, because with the pair's well at VDD the body effect set how much of Cgs the tail bootstrapped. The trip point sat 4 to 10 mV before VTH and moved up to 2.4 mV with the supply, because X sat at the load's 0.83 V at balance while MGAIN trips at 0.55 V. The delay fell with the supply. The pair is now W = 5, L = 1 with its body on TAIL, and the loads are LVT devices at MGAIN's length and current density, so the trip is within 0.9 mV of VTH. The body on TAIL brings back some of the kickback on VTH that the body at VDD had cut, and the breakdown counts the kick among the contributors of at most 0.04% each. It was the second attempt on line (the first was the smaller input pair below).

**Body on TAIL needs matched loads.** With the old W = 2, L = 4 loads a pair with its body on TAIL tripped 33 mV early at ff_hot, because the lower tail pushed the first stage's gain down.

**Self-cascoded tail did not help.** It cut the tail current and lengthened the ss_cold delay to 35 to 47 ns. The delay's remaining supply dependence comes from the tail current, and a cascoded tail needs a VBPC port on the comparator.

**Latch flipped in one time step.** After the comparator change, trim at ff_hot 85 C, code 0 mixed periods of 2845.9 and 2820.5 ns and failed its settling check. The latch flipped within a 0.3 ns step that followed a 4.8 ns step, with S and R both under 5 mV, and at a 1 ns step the record was regular. QN carried no linear capacitance. A 1 fF wire estimate on QN removed the flips in every trim, osc and line record.

## Whole circuit

**First frequency 0.91 MHz at tt.** The ramp carries about 0.2 pF more than the capacitor budget allowed, mostly the comparator's input and the SUM node's charge. The MIM capacitors were resized until code 64 gave 1.000 MHz at tt.

**Period jitter from the time step.** At reltol = 1e-4 the period moved by 0.2% from cycle to cycle, which fails the 0.05% settling check and hides the ripple figure. Every bench runs at reltol = 1e-5 (about 0.01% peak to peak on a clean supply).

**Ripple bench lost its loop index.** Each tran opens a new current plot, so a vector made with let before it is not found after it. The loop vectors are kept in the const plot.

**Frequency moved 2% over the supply.** The line bench read 1.98% at tt against 0.6%. The mirror ratio and VTH / I_C were exact to 1e-6, and the comparator delay moved only 0.7 ns. An AC measurement at the ramp node showed the cause: the comparator's 40 um² input pair loaded each ramp with 128 fF at 1.62 V and 93 fF at 1.98 V. The pair is now 10 um², which leaves a 7 fF change, and the line figure fell to 0.48% at tt, 0.44% at ss_cold and 0.11% at ff_hot, inside the 0.6% limit at the first attempt. The offset sigma grows to about 4 mV, which moves the duty cycle by well under 1% (the 20 mismatch samples read 49.26 to 50.56%). The MIM capacitors were resized again for 1.000 MHz.

**A reference that never starts gave no figure.** The bias measurement stopped with an error when the current never left zero, so the planted start-up fault produced no failing value. The figure is now the record's length after t_ref, which is the least the real start-up time can be and fails the 10 us limit.

**A clock that stopped gave no frequency.** The planted fault that drives the C_X hold switches from RANGE stops the oscillator in the 32 kHz range, and the osc measurement stopped with an error (no periods), which signoff counts as a row not measured rather than missed, so the fault was not caught. A clock with fewer than three rising edges now reads as one period as long as the record, the highest frequency the record allows, and the fault's run reads 1.26 kHz against at least 31.13 kHz.

**SUM's capacitance drops out of line.** Setting the junction areas of the cascode drains on SUM and the trim nodes to zero moved 0.028% of the line figure from the slope term into the starting step and left line at 0.176% against 0.172%, because SUM passes its charge on to the fresh ramp. The mirror ratio I_C / I_TH moves by at most 0.004% over the supply, so the mirror is not a line contributor worth drawing differently.

## Drawn core

The charging mirror is drawn by `layout/jarro_mirror.tcl` as three rows of 73 unit columns at a 1.2 um pitch inside a ring of dummy units, 100.6 x 136.0 um in all. Each gate row is one VBP poly sheet, drains are strapped on metal1 to metal2 tracks over the row and then to metal3 buses, and each group's cascodes sit in one strip below the array.

**Tap contacts at strap ends.** The n-tap and p-tap contacts ran to the end of their li strap and broke the li enclosure rule (li.5). They stop 0.1 um short of the end.

**Latch-up spacing.** A 20 um unit strip tapped at one end only is more than 15 um from a tap, which Magic's full rules flag (LU.3). Every drain channel has an n-tap strip.

**Poly contacts beside the dummies.** The dummy units have gates of their own at VDD, so the VBP sheet is contacted through poly tabs in the drain channels. A poly contact must be 0.235 um from p-diffusion, and a 1.0 um column pitch left 0.205 um, so the pitch is 1.2 um.

**Cell named after its path.** Saving the layout with a path made the GDS cell "build/layout/jarro_mirror". The script changes into the build folder before it saves.

**Brackets in port names.** TRIM[6] is command substitution in Tcl, so the port names are quoted in braces.

**Extraction with no subcircuit.** Magic wrote no .subckt line until `ext2spice subcircuit top on`, and `cthresh 0` wrote capacitors of zero value, so the threshold is small but not zero (0.001 fF, see Extraction checks). Magic warns once for each of the 160 dummies, whose source and drain are one net, and the order of the capacitors in the netlist changes from run to run while their values do not.

**Mirror row held by undrawn blocks.** The first configuration of the drawn core reused the whole-circuit mirror bench, which needs the bias and the ladder, and signoff fails a row of kind analog whose bench holds a block with no layout. The block bench `benches/mirror_block.sp` feeds the mirror from a bench reference current into the same diode stacks as the bias and loads ITH with a kit resistor of the ladder's size. It sweeps the ramp to 0.65 V, above VTH + 50 mV at every corner.

## 32 kHz range

**Drawable resistors moved the 1 MHz centre.** Magic's generator draws res_high_po only at W = 0.35, 0.69, 1.41, 2.85 and 5.73 um, and the ladder and R_B were W = 1. R_L is now ten equal segments of W = 0.69, L = 90.05 (with a dummy at each end) and R_B two such segments in parallel, and code 64 gives 1.0001 MHz at tt again.

**Range switches out of the current path.** R_X (ten W = 0.35, L = 300.6 segments) sits above R_L, and ITH and the VTH sense are each steered to the top of R_L or of R_X by a switch, so no switch carries the ladder's current or adds its resistance to the threshold. R_BX (7 R_B, two W = 0.35 bars) in series with R_B lowers I_u by M = 8 and is shorted by a 4/0.15 switch in the 1 MHz range, about 0.5% of R_B. C_X is three of C's own unit capacitors on each ramp, joined through a 2/0.5 switch in the 32 kHz range and held at VSS through a 1/0.5 switch in the 1 MHz range, so that an open C_X cannot float up and kick the ramp. R_X was set by simulation to give 32.768 kHz at code 64 at tt.

**Time step in the 32 kHz range.** Every time in a deck is scaled from the range (30.5 times longer in the 32 kHz range), and the step was first scaled too. A 610 ns maximum step spread the periods by 2%. At 200 ns an osc run spread them by 0.001%, but in the brownout bench at tt four periods in a row came 1% short 1.4 ms into the record with no event on the supply. At 100 ns the clean-clone CI run of commit 4ae7691 failed trim_32k_min and trim_32k_max, because at tt, -40 C, code 0 two of the 108.25 us periods came 0.49 us short and failed the settling check, and the sign-off run of commit 57a3845 had one such period in the middle of its record. On a copy of that deck the short periods stayed at 50 ns and were gone at 20 ns (periods within 0.0004 us), at three times the CPU time of 100 ns. Both ranges now step at 20 ns. After the range source below became linear, a copy of the trim deck at tt, -40 C, code 0 in the 32 kHz range spread its 17 periods of 108.24 us by 0.0003% at 20 ns, 0.025% at 50 ns and 0.056% at 100 ns, with no short period, and a brownout run at tt in that range had no period off by more than 0.13% away from the dips at 50 ns. The clean-clone CI run of commit 016a6b4, with the 32 kHz range at 50 ns, then failed trim_32k_min and trim_32k_max at that same corner again: two of its 19 periods came 0.48 us short (107.77 us), and the settling check read 0.075%. A copy of that deck with more nodes saved and one thread ran without the short periods, so they come and go with small changes of the time steps. The cause was not found. The 32 kHz range went back to 20 ns, where no run has shown them.

**Parameters set before the harness were lost.** The last definition of an ngspice parameter wins, with or without signoff's start-up file. The range-switch deck set its RANGE edges before including the harness, whose own values are 1 s and 2 s, so the run simulated two seconds of 1 MHz clock and never finished at ss_cold. Each deck now sets its parameters after the harness, and the range-switch deck stops with an error if the harness's edge time survives.

## Extraction checks

**A merged netlist that lost coupling passed.** At cthresh = 0.01 fF the merged extraction dropped about 2% of the coupling on RAMP1 and RAMP2, and nothing compared it with a device-a-unit extraction. The threshold is now 0.001 fF, the extraction fails unless every merged group gets its mult and the units add up, and `tests/test_extract.py` compares the merged netlist net by net with signoff's own device-a-unit extraction within 1%. The largest difference is 0.65% (2417.6 fF in all). Note that `signoff extract` returns the project's own netlist when the configuration names it as `extracted`, so the test runs signoff from a configuration of its own without that key.

**Placement check and the planted LVS fault.** The layout script now stops when a group's centroid is off the array's centre or the outer rows differ. The earlier planted LVS fault moved one unit of bit 6 onto bit 5 and broke the symmetry, so the script stopped before LVS could catch it. The planted fault now moves a symmetric quad, which passes the placement check and fails LVS.

**Magic's exit status.** The make rules do not rely on Magic's exit status. Each script fails by not writing its output, and the rule checks for that output.

## Crossings and mismatch

**A sweep that straddled a change.** The first crossings sweep ran while the comparator netlist was rebuilt and the mirror's layout key was added, so its last corner ran on another circuit and its header, read at the end, claimed the extracted view for every run. That sweep read line at 0.674% at ff_cold on the older comparator. Each record now notes the circuit's files at the start and at the end and fails if they differ.

**A comparator that trips before the crossing gives no delay.** In the first crossings sweep the ramp at code 0 peaked 0.1 to 0.2 mV below VTH at ff_hot_low, so the comparator fired before any crossing and the comparator bench found none. The stretch row was not measured and the run failed, as a measurement that cannot run must. It does not recur with the present comparator.

**A merged group drew one unit's mismatch.** Magic writes a merged group as one device with M = N. The kit scales its mismatch by 1/sqrt(l w mult), so the first mismatch sweep on the extracted core gave each group the spread of a single unit: the frequency at code 64 spread with a sigma of 2.8% and trim_max fell to 1.233 MHz at ss_cold, 85 C in one sample. The extraction script now writes mult = N beside m = N, as the schematic does.

## Expected misses

**Drift.** The drift stretch row read 10.8 to 12.5% with the 40 um² input pair, whose capacitance also moves with temperature, and 6.0 to 6.3% with the 10 um² pair, close to the 6% that the resistor's coefficient alone gives. On the extracted core with the present comparator it reads 5.65 to 6.14%. Closing it needs a threshold or current with the opposite coefficient.

**Comparator delay.** The stretch row asks for 5 ns. The first cut took 16.7 ns at tt and 28.7 ns at ss_cold (code 0), as the design review expected at this current. The present comparator, whose trip no longer comes early, takes 28.3 ns at tt and 39.2 ns at ss_cold at code 0, the old early trip having hidden part of the delay. At the code-127 slope it takes 20.3 ns at ss_cold and 17.3 ns at ss 1.62 V, 85 C, inside the 25 ns budget that trim_max needs, and trim_max reads 1.307 MHz at ss_cold, 85 C.

## Model and calibration

**Forced ramps reset too early.** The model's delay bench forces both ramps from the bench and first dropped each one 20 ns after it crossed VTH. At ss_cold the comparator and latch take up to 40 ns at the code-0 slope, so the ramp would have lost its overdrive before the phase changed. Each forced ramp now keeps rising for 100 ns past its crossing. The later kick on VTH from the falling ramp decays with the ladder's filter long before the next crossing.

**Second crossing of the same phase.** When the phase changes, the reset switch opens onto the bench's 100 Ohm source and the forced ramp dips below VTH and rises through it again. The delay measurement took that second crossing as a new one and found no phase change after it. Only the first crossing after each phase starts is now used.

**Delay bench step.** With a 0.2 ns step the delay run at code 0 took 46 s of CPU at tt. At 2 ns it took 7 s and gave the same delay within 0.01 ns, while 10 ns moved it by 0.08 ns.

**MF on the capacitors does nothing.** The kit's `sky130_fd_pr__cap_mim_m3_1` subcircuit takes only w, l and mult, so an MF value in the schematic is passed and ignored. The planted capacitor fault therefore doubles the length instead.

**The model in Icarus.** The model costs about 0.27 s of CPU a simulated millisecond at 1 MHz, so one calibration (7.3 ms) takes a few seconds. The logic bench's cancel runs, which need no frequency accuracy, drive osc from a light oscillator in the testbench whose frequency follows 24 + code, and every search, the reset test and the control test run on the model.

**The 32 kHz model set.** The model bench makes the 32 kHz set from the same block runs with RANGE = 1 and every time scaled by 30.5, and fits its own delay, t_d = a + b / sqrt(dV/dt), at the 32 kHz slopes (at tt 29.65 ns and 2.06e-5, against measured delays of 253, 147 and 120 ns at codes 0, 64 and 127, fitted within 0.1 ns). The first cut met model_agreement_32k at every corner, 0.060%, 0.042% and 0.151% at worst at tt, ss_cold and ff_hot (`signoff sim signoff/jarro.toml model` at each corner on the extracted core), so no other fit was tried. The 32 kHz circuit record is 12 periods, skipping one, because its first period is already within 0.02% of the settled one.

**Counting in the 32 kHz range.** At 32.768 kHz the 1 MHz window would hold 33 edges, so each 32 kHz step counts crystal cycles over 32 oscillator periods instead, against 25,390.625 cycles, and compares 8 x count with 203,125 so that no count ties. The count is 18 bits wide, because 32 periods at code 0 at ss, 85 C last about 119,000 cycles. The nearer of the two last codes is chosen on their counts, not on their frequencies: the two rules disagree only when both codes lie within about 0.01% of the same distance from 32.768 kHz, and the reciprocal would need a multiplier.

**One calibrate run for both ranges.** The calibrate bench first ran once for each row, so each corner and temperature made both parameter sets twice. It now makes them once and runs the search in both ranges on the same file, printing the 32 kHz figures with the suffix _32k, and the rows calibration and calibration_32k share its six runs. At tt the two temperatures took 71 s of CPU for both rows, against about 60 s for each row before (`signoff sim signoff/jarro.toml calibrate --corner tt`, with other runs on the machine), and gave the same figures within 0.001%.

**A 32 kHz row in the 1 MHz table.** The datasheet's table generator first placed a row by the range in its `at`, so model_agreement_32k, whose bench runs both ranges itself and has no range in its `at`, landed in the 1 MHz table of the datasheet made from the run of commit 30857a7, and calibration_32k would have followed once its runs were shared. A row or figure named with _32k and no range in its `at` now goes to the 32 kHz table, a name and an `at` that disagree stop the generator, and `tests/test_datasheet_table.py` holds such a row.

**A RANGE change undone with the crystal stopped.** TRIM shows the trial code only while busy and while RANGE still equals the range the search started in, so a RANGE change with the crystal stopped puts the new range's trim_in on TRIM at once, although the logic cannot end the search without a clock. If RANGE returns to the search's range before the crystal runs again, the trial code comes back on TRIM and the search goes on when the crystal returns. No logic bench case covers it and nothing has been changed for it. The datasheet's procedure (cancel and wait for busy low before stopping the crystal) avoids it.

## Simulation time

One osc run at tt took 31.4 s of CPU with the extracted core and 28.3 s with the mirror's schematic, before the benches moved to the extracted core (`signoff sim` on one core, `--samples 0`). The extracted core has 35 devices where a device-a-unit extraction has 606.

**CI over its CPU budget.** The first clean-clone CI run with the drawn core took 118 CPU-minutes (19 minutes on eight cores), against 90. `make bench-times` had given 81.8 CPU-minutes for the benches, run nine at once with one core each: osc 13.0 (23 runs, 20 of them mismatch samples), ripple 39.4, startup 8.2, trim 6.3, drift 4.7, comparator 4.6, line 4.3, bias 0.9 and mirror 0.5. The ripple bench took 8.5 minutes a corner on the first cut and about 14 now. At tt it took 14.3 minutes with the extracted core and 13.7 with the mirror's schematic, so the drawn core is not the cause, and the osc runs did not slow down. The extra time came with the changes to the comparator, the latch and the capacitors made for line, and which of them costs it was not examined. Copies of the sign-off decks run in ngspice showed three causes and their fixes:

- The 5 ns maximum step cost time that the figures do not need. At tt an osc run gave 1.00018 MHz with a period spread of 0.017% at 5, 10 and 20 ns, and one ripple phase gave 0.112, 0.110 and 0.107% peak to peak. Every bench that prints a period now steps at 20 ns at most, the ripple bench at 10 ns, and the comparator and bias benches keep their own steps. A looser reltol is no way out, because reltol = 3e-5 at 5 ns gave a 0.31% period spread.
- The KLU solver gave the same figures about 5 to 10% faster, so `[spice]` options select it. Note that KLU breaks `.noise`.
- With every core busy, each run took about a third more CPU time than alone (an osc run at tt took 31 s alone and 43 s beside five others). Sign-off now runs at most four simulations at once.

With the first two fixes the CI run took 85.6 CPU-minutes (16 minutes on eight cores). With all three, a clean-clone CI run of commit 6da381a took 84.4 CPU-minutes of user and system time and 21.5 minutes on eight cores. That is within the 90 CPU-minutes of the budget, but it leaves little for the model, the calibration logic and the flow, whose benches are not built yet.

**Where the time went, and the ripple bench's settling.** The file times of that CI run give each ngspice run's length, with four at once on eight cores: the ripple bench took 43 of the 84 CPU-minutes (14.7, 15.9 and 12.5 minutes at tt, ss_cold and ff_hot), the 23 osc runs 10.8, start-up 8.2, trim 6.2, line 5.0, comparator 4.2, drift 3.9, bias 0.9 and mirror 0.3. One period of the oscillator costs about 450 time points at tt, about 100 of them steps under 0.1 ns in the 13 ns around each clock edge, where the latch, the clock buffer and the flip-flop load switch. On a copy of the ripple deck's clean part at tt (20 us), Gear integration took 27% more CPU time and trtol = 20 spread the periods by 0.83%, so neither is used. The ripple bench, though, settled each of its eight phases for 13 clean periods, so that each phase showed its own settling, and those starts are identical up to the ripple. One clean run of 14 periods now shows the settling, and each phase starts its ripple four periods in, after the third rising edge, from which the clean run is settled. The measurement fails if a phase's ripple starts before that edge. With the change the ripple row reads 0.139%, 0.709% and 0.188% at tt, ss_cold and ff_hot against 0.150%, 0.713% and 0.196% before, because each phase meets the ripple at a slightly different point of its period, and the review run with no ripple reads 0.012% against 0.005%, the settling that is left four periods in. `make bench-times` (`doc/bench-times.txt`, at most four benches at once on eight cores, with one review run beside them) then gave 68.2 CPU-minutes for the benches: ripple 31.3, osc 11.6 (23 runs), start-up 7.3, trim 5.1, line 4.0, comparator 4.0, drift 3.5, bias 0.9 and mirror 0.4. Its longest single run is the ripple bench at ss_cold, 13.5 minutes. The clean-clone CI run of commit 0e30a56 took 74.6 CPU-minutes and 19.0 minutes on eight cores, and there the ripple row read 0.141%, 0.703% and 0.188%. That differs from the bench-times run by up to 0.006% on the same deck. The extraction writes its capacitors in another order from run to run, which may account for it, but this was not examined.

**The 32 kHz range and the CPU budget.** `make bench-times` at commit 208dde2 (`doc/bench-times.txt`, one core a bench, at most four benches at once on eight cores) gave 96.3 CPU-minutes for the benches: comparator 30.9, ripple 17.8, osc 9.8 (36 runs, 13 of them in the 32 kHz range), brownout 8.2, startup 6.3, trim 6.2, line 4.3, drift 3.7, range_switch 2.5, model 2.0, calibrate 1.6, flow 1.5, mirror 0.6, bias 0.5 and logic 0.4. Note that an ngspice run of a start-up experiment, left running by mistake, held one more core for most of that measurement. The comparator bench took 4.0 CPU-minutes in the earlier measurement and 10 to 12 minutes a corner now, each of its code-64 runs about 50 s for 9 us at its 1 ns step (11,600 time points). The same code-64 run took 50 s with the well junction replaced by the old 5 fF capacitor and 46 s on the netlists of commit 7e05f24, from before the new start-up leg, so neither change is the cause. The cause was the behavioural range source of the harness (next entry). The ripple bench took 17.8 CPU-minutes against 31.3 before. The clean-clone CI run of commit 4ae7691 took 95.4 CPU-minutes of user and system time and 25.2 minutes on eight cores, over the budget of 90, before the 32 kHz range went to a 20 ns step, which costs about three times as much in that range. With the range source made linear, the clean-clone CI run of commit 016a6b4 (32 kHz range at 50 ns) took 104.2 CPU-minutes of user and system time and 32.7 minutes on eight cores. The file times of its runs put the ripple bench at 35.4 minutes against 17.8 CPU-minutes in `make bench-times` before. `top` showed 4% steal during that run but 66 to 92% earlier in the same session, so CPU figures on this host may move with its load. This was not measured further. The clean-clone CI run of commit 30857a7 (both ranges at 20 ns, with the 32 kHz model set, the calibrate bench in both ranges and the larger logic bench) passed in 98.1 CPU-minutes and 27.3 minutes, with a datasheet plot run of about 19 CPU-minutes beside it. With the calibrate bench's runs shared by both ranges, the clean-clone CI run of commit 28fc675 on a quiet machine (about 1% steal) took 97.8 CPU-minutes and 27.2 minutes, so the load beside the run of commit 30857a7 had added little. The budget stays open in the pending list. The ripple bench and the 32 kHz runs at 20 ns are the largest parts. A copy of the ripple deck at tt stepping at 20 ns instead of 10 ns took 556 s of CPU against 523 s, because the ripple's edges set the steps, and the 32 kHz range at 50 ns gave the short periods above.

**A behavioural range source slowed every run.** The harness drove RANGE from one behavioural source, the product of the supply and a step (`vol='v(vsup)*v(rangectl)'`), so that RANGE = 1 follows a supply dip. With it in the circuit the comparator bench's code-127 run took 36 Newton iterations a time point and 96 s for 2 us at tt, and without it 3.1 iterations and 2.0 s, on the same netlists. The source is now the sum of two linear ones, range times the supply plus a step between t_up and t_down that takes RANGE to the other level at the nominal supply. A range_switch deck keeps its supply steady, so the two forms agree there (range_switch at tt read 56.56 us, as before). The comparator bench at tt then took 42 s against 10.7 minutes, with the same 28.50 ns. Removing the well junction, the clamps, the sense capacitor and the choke detector one at a time had changed nothing, and the netlists of commit db01304, from before the range source, ran the same deck in 2.1 s.

## Figures

The figures in the entries above the drawn core come from the schematic netlists, the later ones from the whole circuit with the extracted core. Entries up to the 32 kHz range name the clean-clone CI run of commit 6da381a (the circuit of commit 8b45050) unless they name another run, and `make review-runs` (`doc/review-runs.txt`). The entries on the supply dip, the clamps, the well junction, the 32 kHz range and the extraction checks give figures from the run `signoff run signoff/jarro.toml` of commit 57a3845 or from copies of its decks run in ngspice, as each says, except where an entry gives a figure met before its fix. The entries on the 32 kHz model set, counting and the range source name their own runs (`signoff sim` of one bench, or copies of decks in ngspice).
