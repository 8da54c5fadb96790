# JARRO RC oscillator, 1 MHz and 32.768 kHz

JARRO is a twin-capacitor RC relaxation oscillator for SKY130, supplied from 1.62 to 1.98 V and specified from -40 to 85 C. It runs at 1.000 MHz in its normal range (RANGE = 0) and at 32.768 kHz in its deep-sleep range (RANGE = 1). It is the sleep and wake-up clock of a sub-GHz transceiver. The 1 MHz range times the receiver's duty cycle while the 26 MHz crystal is off, and the 32 kHz range keeps the sleep timers running through deep sleep at about an eighth of the current. Its calibration logic trims either range against the crystal whenever the crystal runs.

One unit current I_u feeds both the threshold and the charging current. The latch steers (24 + TRIM) units into whichever of two MIM capacitors is charging while the other is held at ground, and each capacitor is compared with a single threshold VTH = 64 I_u R_L made by a `res_high_po` ladder. The unit current cancels, so each half period is

    T/2 = C VTH / I_C + t_d C / (C + C_S),   VTH / I_C = 64 R_L / (24 + TRIM)

where t_d is the delay from a ramp's crossing to the next phase change and C_S is the capacitance of the charging mirror's output, which shares its charge into each fresh ramp. The period follows R and C rather than the supply, and the duty cycle is 50% by symmetry.

In the 32 kHz range three things scale by M = 8. R_BX in series with the reference's R_B lowers I_u by 8, R_X above R_L raises the ladder's resistance by 8 so that VTH stays near 0.5 V, and three more unit capacitors (C_X) join each ramp. The period grows by 30.5 while the current falls by about 8, and the same 7-bit trim covers both ranges.

```
 VDD ─┬──────────────┬───────────────────────────────────────────────────┐
      │ jarro_bias   │ VBP, VBPC                                         │
      │ beta mult.   ├─► jarro_mirror (cascoded unit array, drawn)       │
      │ + start-up   │    64 units ───────► ITH ─► jarro_ladder ─► VTH   │
      │ R_B (+ R_BX) │    24 + TRIM units ► SUM ─┬─ PH1 ─► RAMP1 ─┐      │
      └──────────────┘    (NMOS switches)        └─ PH2 ─► RAMP2 ─┤      │
            jarro_ladder: R_L (+ R_X) with filter C_F             │      │
            jarro_caps: C1 (+ C_X1), C2 (+ C_X2), reset switches  │      │
            RAMP1 ─► jarro_comparator ◄─ VTH ─► S ┐               │      │
            RAMP2 ─► jarro_comparator ◄─ VTH ─► R ┴► jarro_latch ─► PH1, PH2, CLK

 the parts in ( ) join when RANGE = 1
 crystal 26 MHz ─► jarro_cal ─► TRIM[6:0]        CLK ─► jarro_cal (osc)
```

## Pins

The oscillator macro `jarro`:

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| TRIM[6:0] | input | trim code from `jarro_cal`, CMOS levels; a higher code runs faster, and the step is about 1.1% at code 64 in either range |
| RANGE | input | 0 selects the 1 MHz range, 1 the 32 kHz range, CMOS levels; its complement is made inside by a kit inverter |
| CLK | output | oscillator clock from a kit buffer (`sky130_fd_sc_hd__buf_2`), high while C2 charges |

RANGE acts in three blocks. In the reference a switch shorts R_BX in the 1 MHz range. In the ladder, ITH and the VTH sense are each steered to the top of R_L or of R_X, so that no switch carries the ladder's current. In the capacitor block each C_X is joined to its ramp in the 32 kHz range and held at VSS in the 1 MHz range, so that it never floats. You can change RANGE while the oscillator runs (see [Range change](#range-change)).

The calibration logic `jarro_cal` (`rtl/jarro_cal.sv`):

| port | direction | description |
|---|---|---|
| clk | input | 26 MHz crystal clock, the only clock of the logic |
| rst_n | input | asynchronous assert, release synchronised to clk |
| start | input | a rising edge while busy is low and cancel is low starts a search in the range that `range` selects then |
| cancel | input | ends a search at the next clock edge; a start edge while cancel is high is ignored |
| range | input | the macro's RANGE; a change while busy ends the search as cancel does |
| osc | input | JARRO CLK, asynchronous, through a two-flop synchroniser |
| trim_in[6:0] | input | the stored code of the selected range, which you switch with RANGE |
| trim[6:0] | output | to JARRO TRIM[6:0]: the trial code while busy, trim_in otherwise |
| code[6:0] | output | the result of the last search, valid while done is high |
| busy | output | high from start until the search ends |
| done | output | the search ended on a bracketed code; cleared by the next start |
| range_error | output | the search could not bracket the target, or the oscillator stopped; cleared by the next start |

trim follows trim_in through a multiplexer whenever no search runs, so it needs no clock. A reset, a range change with the crystal stopped, or the end of a search puts the selected range's stored code on TRIM at once. start, cancel, range and trim_in are sampled by clk without a synchroniser, so they must come from the crystal's domain or change only while the logic ignores them.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| CLK load | one flip-flop clock pin and 50 fF |
| TRIM and RANGE drive | kit cells or 1 kOhm, edges of 1 ns |
| supply ripple | 50 mVpp at 13 MHz in the 1 MHz range |

## Characteristics

Figures are untrimmed unless a row says otherwise. Every whole-circuit figure is taken at code 64 unless the row names another code, with the bench's own source impedances and CLK load. The view column says whether a figure comes from the model, the calibration logic or the circuit. The tables are written by `make datasheet-table` (`tools/datasheet_table.py`) from the values of one sign-off run, and the line below names that run.

<!-- generated by tools/datasheet_table.py from a sign-off run: edit the script, not this section -->
The figures below come from the run folder `build/signoff/jarro` of `signoff run signoff/jarro.toml` at commit 28fc675.

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). A row judged at more than one temperature or supply ramp gives the worse figure of the corner, with the temperature or ramp where it was found in parentheses, and a mismatch row gives the span of its samples. "Extracted core" means the whole circuit with `jarro_mirror` as its drawn and extracted layout and every other block as its schematic netlist.

### 1 MHz range (RANGE = 0)

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| frequency at code 64, design centre | 0.95 to 1.05 MHz | 1.000 MHz |  |  | extracted core |
| frequency at code 64 | 0.7 to 1.4 MHz | 1.000 MHz | 0.8197 MHz | 1.255 MHz | extracted core |
| frequency change, 1.62 to 1.98 V | at most 0.6% | 0.1820% | 0.2497% | 0.1646% | extracted core |
| period deviation with 50 mVpp 13 MHz ripple | at most 1.5% | 0.1482% | 0.7428% | 0.2499% | extracted core |
| start-up after the supply reaches 1.62 V | at most 20 us | 10.78 us (1 us ramp) | 11.82 us (1 us ramp) | 9.084 us (1 us ramp) | extracted core |
| reference settling | at most 10 us | 6.928 us | 7.696 us | 5.922 us | extracted core |
| recovery after 20 us supply dips | at most 20 us | 9.448 us | 10.35 us | 8.375 us | extracted core |
| duty cycle | 45 to 55% | 50.02% | 49.98% | 50.03% | extracted core |
| duty cycle, mismatch samples | 45 to 55% | 49.42 to 51.19% (20 samples) |  |  | extracted core |
| supply current at 1.8 V, 27 C | at most 60 uA | 27.54 uA |  |  | extracted core |
| frequency at code 0 | at most 0.8 MHz | 0.2867 MHz (-40 C) | 0.2285 MHz (-40 C) | 0.3728 MHz (-40 C) | extracted core |
| frequency at code 127 | at least 1.25 MHz | 1.640 MHz (85 C) | 1.313 MHz (85 C) | 2.121 MHz (85 C) | extracted core |
| charging current change at code 127 over the ramp | at most 0.1% | 0.02021% | 0.03904% | 0.01138% | extracted core |
| model against circuit, codes 0, 64, 127 | at most 1% | 0.1124% | 0.05510% | 0.1807% | model and extracted core |
| error after calibration | at most 1% | 0.5597% (-40 C) | 0.2656% (85 C) | 0.6911% (-40 C) | model |
| drift, -40 to 85 C (stretch) | at most 1.5% | 5.911% | 5.645% | 6.143% | extracted core |
| comparator delay (stretch) | at most 5 ns | 28.51 ns | 39.33 ns | 22.54 ns | extracted core |

### 32 kHz range (RANGE = 1)

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| frequency at code 64, design centre | 31.13 to 34.41 kHz | 32.77 kHz |  |  | extracted core |
| frequency at code 64 | 22.94 to 45.88 kHz | 32.77 kHz | 27.15 kHz | 40.70 kHz | extracted core |
| frequency change, 1.62 to 1.98 V | at most 0.6% | 0.02419% | 0.06416% | 0.007348% | extracted core |
| start-up after the supply reaches 1.62 V | at most 200 us | 77.63 us (1 us ramp) | 101.8 us (1 us ramp) | 58.03 us (1 us ramp) | extracted core |
| recovery after 20 us supply dips | at most 200 us | 86.92 us | 89.00 us | 74.89 us | extracted core |
| RANGE change, both directions, to the first good period | at most 200 us | 56.56 us | 69.08 us | 59.28 us | extracted core |
| duty cycle | 45 to 55% | 50.01% | 50.01% | 50.02% | extracted core |
| duty cycle, mismatch samples | 45 to 55% | 49.40 to 51.09% (10 samples) |  |  | extracted core |
| supply current at 1.8 V, 27 C | at most 5 uA | 3.352 uA |  |  | extracted core |
| frequency at code 0 | at most 26.21 kHz | 9.238 kHz (-40 C) | 7.454 kHz (-40 C) | 11.87 kHz (-40 C) | extracted core |
| frequency at code 127 | at least 40.96 kHz | 54.29 kHz (85 C) | 43.91 kHz (85 C) | 69.61 kHz (85 C) | extracted core |
| model against circuit, codes 0, 64, 127 | at most 1% | 0.05910% | 0.04730% | 0.1509% | model and extracted core |
| error after calibration | at most 1% | 0.3363% (-40 C) | 0.4221% (85 C) | 0.4809% (-40 C) | model |
| drift, -40 to 85 C (stretch) | at most 1.5% | 5.843% | 5.672% | 6.010% | extracted core |

### Calibration logic

| row | limit | figure | view |
|---|---|---|---|
| logic bench, failed checks | at most 0 checks | 0 checks | RTL in Icarus |
| reset test, unknown outputs | at most 0 outputs | 0 outputs | RTL in Icarus |
| setup slack, 5% derate | at least 0 ns | 4.267 ns | routed logic |
| hold slack, 5% derate | at least 0 ns | 0.1200 ns | routed logic |
| routing, antenna and unrouted-net violations | at most 0 violations | 0 violations | routed logic |
<!-- end of the section generated by tools/datasheet_table.py -->

The stretch rows drift and comparator delay are not met. Drift follows the ladder resistor's temperature coefficient (about 6% over -40 to 85 C) in both ranges and needs a threshold or current with the opposite coefficient. Calibration against the crystal removes it at the temperature of the last calibration.

There is no ripple row in the 32 kHz range. The 13 MHz ripple comes from the radio's digital baseband, which is off in deep sleep.

## Supply current

The supply current follows the unit current. The reference, the unit array and both comparators' tails all run from I_u, so the 32 kHz range draws about an eighth of the 1 MHz range's current. The current rows of both tables include the CLK buffer and the flip-flop that loads it.

## Range change

You can change RANGE at any time, and the oscillator keeps running through the change in both directions. The new range's first good period comes within the range_switch row's time after the RANGE edge. Switch trim_in with RANGE, so that TRIM carries the new range's stored code from the same moment.

After a change from 1 MHz to 32 kHz, ITH still carries 64 units of the 1 MHz current when it first meets R_X + R_L, so VTH rises to ITH's compliance until the reference has settled at its lower current. The comparators ride through this, and no half period during the change is longer than a settled 32 kHz period (the range_switch bench checks this at every corner). In the run below, at tt, the first 32 kHz period comes about 15% short and the next one is within 2% of the settled period. After a change back to 1 MHz the oscillator runs up to about 27% fast while the reference's current rises, and settles within about 11 us.

![range change](range_change.png)

Each mark is one period of CLK, plotted at its end, against the time from the RANGE edge. The run is the range_switch bench at tt and code 64 on the extracted core (`make datasheet-plots`), which runs 12 us in the 1 MHz range, 500 us in the 32 kHz range and 40 us back in the 1 MHz range. The dashed line is the first good period as that bench measures it.

## Supply dips

The reference's start-up leg fires after a supply dip to any level. The brownout rows give the time from the supply's return to 1.62 V to the first good period, after 20 us dips to 0.3, 0.45, 0.6 and 0.9 V with 1 us edges, in each range at every corner. The clock is not defined while the supply is below 1.62 V, and the oscillator may stop there.

## Curves

![frequency against code](frequency_code.png)

The lines are the model with each corner's block parameters, and the marks are the whole circuit (extracted core) at codes 0, 64 and 127, both from the model bench's run named in the figure.

![frequency against supply](frequency_supply.png)

![frequency against temperature](frequency_temperature.png)

The supply and temperature curves are the line and drift benches at code 64 on the extracted core, in each range at each corner. The supply curves give the change from the frequency at 1.80 V, and the legend gives that frequency. The line bench runs at the corner's process and temperature, and the drift bench at the corner's process and supply.

![start-up](startup.png)

The start-up waveform is taken at tt in the 1 MHz range with a 1 us supply ramp, on the extracted core. The dashed line marks the first good period as the startup bench measures it.

Every curve is drawn by `make datasheet-plots` (`tools/datasheet_plots.py`), and each names its run.

## Trim procedure

You keep one trim code for each range in an always-on register and give the code of the selected range to `jarro_cal` as trim_in, switching it with RANGE. Whenever no search runs, TRIM follows trim_in, so a reset during sleep (a brown-out or a watchdog) and a range change with the crystal stopped both leave the right stored code on TRIM.

To calibrate a range, select it with RANGE, start the crystal, and give start a rising edge while busy and cancel are low. The logic runs a successive-approximation search from bit 6 down, showing each trial code on TRIM. The last kept code c and the last rejected code c + 1 are neighbours, and the search ends on whichever is nearer the target. When busy falls with done high, store `code` as the new code of that range. TRIM then returns to trim_in, so the new code is in use once you have written it to the register.

Each step depends on the range:

| range | settle | measurement | a count keeps the bit when | search time |
|---|---|---|---|---|
| 1 MHz | 260 clocks (10 us) | JARRO's rising edges over 26,624 clocks (1024 us), target 1024 | at or below 1024 (the oscillator is too slow or exact) | 7 steps of 26,885 clocks, 7.24 ms |
| 32 kHz | 7,800 clocks (300 us) | clocks over 32 oscillator periods, from a rising edge, target 25,390.625 | at or above the target (the oscillator is too slow) | about 9.4 ms |

In the 1 MHz range a tie between the two neighbours goes to c, and in the 32 kHz range no count can equal the target. When every bit is rejected, code 0 is measured as well, which adds one step. The 32 kHz step is longer because its window is 32 periods of the oscillator, so the search time there depends on the codes tried.

A search ends without done in three cases, and TRIM returns to trim_in in each:

- A cancel, or a change of RANGE, ends the search at the next clock edge. busy falls and done and range_error stay low.
- range_error is set when the target cannot be bracketed. This happens when 1.000 MHz or 32.768 kHz lies beyond code 127 or below code 0, and also when code 127 counts exactly 1024 in the 1 MHz range, because a count at the target keeps the bit and leaves no rejected neighbour.
- range_error is set when the oscillator stops during a search. In the 1 MHz range a window of fewer than 64 edges ends the search, and in the 32 kHz range a window that has not ended 10 ms after its settle does. A stopped oscillator can never end a search with done.

The logic has no clock but the crystal's. Stop the crystal only while busy is low. To stop it during a search, assert cancel and wait for busy to fall.

After calibration the model's frequency is within 1% of 1.000 MHz in the 1 MHz range and of 32.768 kHz in the 32 kHz range (the two error-after-calibration rows above). The step between neighbouring codes is largest at the smallest RC product (ff_hot at -40 C), where nearer-of-two leaves about half a step.

## Real-number model

`model/jarro_model.sv` has the macro's ports (VDD and VSS as `real`, TRIM[6:0], RANGE and CLK) and runs in Icarus Verilog (`iverilog -g2012`) for the SoC's simulation and for records too long for transistors. It integrates each half period. The ramp rises at I_C / (C + C_S) from the charge that SUM shares into it, crosses VTH, and the phase changes t_d = a + b / sqrt(dV/dt) later. A code change mid-ramp is integrated. A RANGE change takes the other range's parameter set at once and carries on from the ramp's present voltage, so the model does not show the reference's settling after a range change. An unknown TRIM or RANGE makes CLK unknown. The clock stops while VDD - VSS is under 1.5 V, and start-up is not modelled.

Its parameters are read from a text file of `name value` lines, given by the module parameter PARAM_FILE or the plusarg `+jarro_params=FILE` (default `jarro_params.txt`). The file holds one set for each range. The 1 MHz set uses the names below, and the 32 kHz set uses the same names with the suffix `_32k` (for example `c1_32k`). Every key of both sets must be present, and each value must be a plain number in SI units. A missing, repeated or unknown key, or a value with a unit suffix or trailing text (`c1 1.52p`), stops the simulation.

| key | unit | meaning |
|---|---|---|
| c1, c2 | F | capacitance of each ramp node, with C_X in the 32 kHz set |
| cs_0, cs_64, cs_127 | F | SUM's capacitance at codes 0, 64 and 127, linear between |
| vth_0, vth_64, vth_127 | V | threshold at the ramp's crossing at codes 0, 64 and 127, linear between |
| i_fixed | A | current of the 24 fixed units |
| i_bit0 to i_bit6 | A | current of each trim bit |
| td_a, td_b | s, s V^0.5 s^-0.5 | delay t_d = td_a + td_b / sqrt(dV/dt) |

The model bench makes both sets at each corner from block simulations. DC runs give the current of the fixed units and each bit, runs with the latch driven from the bench give each ramp's slope and starting step, and runs with the ramps forced at the slopes of codes 0, 64 and 127 give the delay and VTH at the crossing. `tools/jarro_model_bench.py` writes the file as `jarro_params.txt` in each run folder.

## Area

The charging mirror is drawn: 100.6 x 136.0 um (13,682 um²). The other blocks are not drawn yet, so the rest is an estimate from the device sizes of the schematic netlists (`make netlist`, `build/spice/*.spice`), with half as much again for spacing and wiring.

| part | devices | estimate |
|---|---|---|
| 1 MHz core besides the mirror | C1 and C2 (27.23 x 27.23 um MIM), the 30 x 30 and 20 x 20 um MIM filter capacitors, fifteen 0.69 x 90.05 um `res_high_po` bars of R_L, R_B, the sense resistor and the dummies, the reference, two comparators and the latch | with the mirror, about 0.03 mm² |
| C_X | six 27.23 x 27.23 um MIM units (4,450 um² of plate) | about 0.007 mm² |
| R_X | ten 0.35 x 300.6 um `res_high_po` bars (3.0 mm of resistor) | about 0.007 mm² |
| R_BX | two 0.35 x 74.5 um `res_high_po` bars | about 0.0003 mm² |
| range switches | nine NMOS switches (0.15 to 0.5 um long, 1 to 4 um wide) and the RANGEB inverter | under 0.001 mm² |

The whole macro with the 32 kHz parts is estimated at about 0.045 mm². The MIM capacitors can sit above the resistors, and C_X above R_X would save about 0.007 mm². The calibration logic of the first release, routed on sky130hd, held 532 cells (5,704 um² of cells) on a 146.5 x 146.5 um die at 25% utilisation (`make flow`). The logic with the 32 kHz range has not been measured for this datasheet.

## Period jitter

| estimate, code 64 | tt | ss_cold | ff_hot |
|---|---|---|---|
| one half period, rms | 242 ps | 299 ps | 191 ps |
| one period, rms | 376 ps | 471 ps | 293 ps |
| over 10 periods, rms | 1.53 ns | 1.88 ns | 1.21 ns |
| over 100 periods, rms | 7.9 ns | 9.2 ns | 6.4 ns |

The figures come from `make jitter` on the extracted core (`doc/jitter.txt`), in the 1 MHz range.

This is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. `make jitter` writes it to `doc/jitter.txt` with every term. Each half period's error is the noise voltage at the comparator's decision divided by the ramp's slope. The terms are the threshold (the 64 threshold units, and the ladder's resistors), the comparators' input-referred noise, the charging current integrated over each ramp, and the reference, whose slow noise moves VTH and I_C together and cancels. Each `res_high_po` resistor's thermal noise is its 4kTR added by hand. Note that the kit's `res_high_po` does make thermal noise in .noise on this ngspice, so the estimate replaces the simulator's resistor noise by the hand terms, and the two agree within 0.3%. The two halves of a period are correlated, because they share VTH and the unit array, and over many periods the flicker noise of the units and the comparators makes the error grow faster than the square root of the count.

## Not covered in this release

- Period jitter in the 32 kHz range.
- Only the charging mirror is drawn. The other blocks are simulated as schematics with estimated wire loads, and the area beyond the mirror is an estimate.
- Drift over temperature and the comparator delay (the stretch rows).
