# JARRO 1 MHz RC oscillator

JARRO is a 1.000 MHz twin-capacitor RC relaxation oscillator for SKY130, supplied from 1.62 to 1.98 V and specified from -40 to 85 C. It is the sleep and wake-up clock of a sub-GHz transceiver. It times the receiver's duty cycle while the 26 MHz crystal is off, and its calibration logic trims it against that crystal whenever the crystal runs.

One unit current feeds both the threshold and the charging current. The latch steers (24 + TRIM) units into whichever of two MIM capacitors is charging while the other is held at ground, and each capacitor is compared with a single threshold VTH = 64 I_u R_L made by a `res_high_po` ladder. The unit current cancels, so each half period is

    T/2 = C VTH / I_C + t_d C / (C + C_S),   VTH / I_C = 64 R_L / (24 + TRIM)

where t_d is the delay from a ramp's crossing to the next phase change and C_S is the capacitance of the charging mirror's output, which shares its charge into each fresh ramp. The period follows R and C rather than the supply, and the duty cycle is 50% by symmetry.

```
 VDD ─┬──────────────┬───────────────────────────────────────────────┐
      │ jarro_bias   │ VBP, VBPC                                      │
      │ beta mult.   ├─► jarro_mirror (cascoded unit array, drawn)    │
      │ + start-up   │    64 units ───────► ITH ─► jarro_ladder ─► VTH│
      └──────────────┘    24 + TRIM units ► SUM ─┬─ PH1 ─► RAMP1 ─┐   │
                          (NMOS switches)        └─ PH2 ─► RAMP2 ─┤   │
            jarro_caps: C1, C2 with reset switches                │   │
            RAMP1 ─► jarro_comparator ◄─ VTH ─► S ┐               │   │
            RAMP2 ─► jarro_comparator ◄─ VTH ─► R ┴► jarro_latch ─► PH1, PH2, CLK

 crystal 26 MHz ─► jarro_cal ─► TRIM[6:0]        CLK ─► jarro_cal (osc)
```

## Pins

The oscillator macro `jarro`:

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| TRIM[6:0] | input | trim code from `jarro_cal` or a stored code, CMOS levels; a higher code runs faster, and the step is about 1.1% at code 64 |
| CLK | output | oscillator clock from a kit buffer (`sky130_fd_sc_hd__buf_2`), high while C2 charges |

The calibration logic `jarro_cal` (`rtl/jarro_cal.sv`):

| port | direction | description |
|---|---|---|
| clk | input | 26 MHz crystal clock, the only clock of the logic |
| rst_n | input | asynchronous assert, release synchronised to clk |
| start | input | a rising edge while idle starts a search |
| cancel | input | ends a search within two clocks and restores the saved code |
| osc | input | JARRO CLK, asynchronous, through a two-flop synchroniser |
| trim_in[6:0] | input | the stored code, kept in an always-on register |
| load | input | while idle, takes trim_in as the code in use |
| trim[6:0] | output | to JARRO TRIM[6:0] |
| busy | output | high from start until the code is final or restored |
| done | output | the search ended on a bracketed code; cleared by start |
| range_error | output | 1.000 MHz could not be bracketed at code 0 or 127; the saved code is restored |

start, cancel, load and trim_in are sampled by clk without a synchroniser, so they must come from the crystal's domain or change only while the logic ignores them.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| CLK load | one flip-flop clock pin and 50 fF |
| TRIM drive | kit cells or 1 kOhm, edges of 1 ns |
| supply ripple | 50 mVpp at 13 MHz is covered by the ripple row |

## Characteristics

Figures are untrimmed unless a row says otherwise. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). "Extracted core" means the whole circuit with the charging mirror as its drawn and extracted layout and the other blocks as their schematic netlists with estimated wire loads. Every figure comes from one run of `signoff run signoff/jarro.toml` on this release, whose table is `doc/signoff-table.md`. The figures of the ss_cold and ff_hot columns are each the worst of that corner, and where a row is judged at -40 and 85 C the worse of the two is given.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| frequency at code 64 | 0.95 to 1.05 MHz at tt, 0.70 to 1.40 MHz | 1.000 MHz | 0.816 MHz | 1.261 MHz | extracted core |
| frequency change, 1.62 to 1.98 V (line) | at most 0.6% | 0.17% | 0.24% | 0.15% | extracted core |
| period deviation with 50 mVpp 13 MHz ripple | at most 1.5% | 0.14% | 0.71% | 0.19% | extracted core |
| start-up after 1.62 V, 1 us and 100 us ramps | at most 20 us | 5.5 us | 6.7 us | | extracted core |
| reference settling | at most 10 us | 4.1 us | 4.9 us | 3.0 us | extracted core |
| duty cycle | 45 to 55% | 50.0% | 50.0% | 50.0% | extracted core |
| duty cycle, 20 mismatch samples at tt | 45 to 55% | 49.12 to 51.44% | | | extracted core |
| supply current at 1.8 V, 27 C | at most 60 uA | 27.8 uA | | | extracted core |
| code 0, worst of -40 and 85 C | at most 0.80 MHz | 0.287 MHz | | 0.375 MHz | extracted core |
| code 127, worst of -40 and 85 C | at least 1.25 MHz | 1.640 MHz | 1.307 MHz | | extracted core |
| model against circuit, worst of codes 0, 64, 127 | at most 1% | 0.11% | 0.05% | 0.19% | model and extracted core |
| error after calibration at -40 C (final code) | at most 1% | 0.54% (61) | 0.45% (84) | 0.29% (41) | model |
| error after calibration at 85 C (final code) | at most 1% | 0.15% (67) | 0.13% (91) | 0.65% (45) | model |
| drift, -40 to 85 C (stretch) | at most 1.5% | 5.92% | 5.65% | 6.14% | extracted core |
| comparator delay (stretch) | at most 5 ns | 28.3 ns | 39.2 ns | 22.3 ns | extracted core |

The calibration logic's bench and reset test pass every check (no failure, no unknown output after reset), and its routed layout has 4.28 ns of setup slack and 0.16 ns of hold slack at the worst of the slow and fast corners with a 5% derate, and no routing, antenna or unrouted-net violation.

The stretch rows drift and comparator delay are not met. Drift follows the ladder resistor's temperature coefficient (about 6% over -40 to 85 C) and needs a threshold or current with the opposite coefficient. Calibration against the crystal removes it at the temperature of the last calibration.

## Curves

![frequency against code](frequency_code.png)

The lines are the model with each corner's block parameters, and the marks are the whole circuit at codes 0, 64 and 127.

![frequency against supply](frequency_supply.png)

![frequency against temperature](frequency_temperature.png)

![start-up](startup.png)

The start-up waveform is taken at tt with a 1 us supply ramp. The first good period ends 5.5 us after VDD reaches 1.62 V.

The curves are made by `make datasheet-plots` (`tools/datasheet_plots.py`), and each names its run.

## Trim procedure

You keep the trim code in an always-on register and give it to `jarro_cal` as trim_in. While rst_n is low, TRIM follows trim_in through a multiplexer, so a reset during sleep (a brown-out or a watchdog) keeps the stored code even with the crystal stopped. The trim register takes trim_in when reset is released. While the logic is idle, a load pulse takes trim_in again.

To calibrate, start the crystal and give start a rising edge while busy is low. The logic saves the code in use and runs a successive-approximation search from bit 6 down. Each step sets the trial bit, waits 10 us for the oscillator to run at the new code, and counts JARRO's rising edges over 26,624 crystal cycles (1024 us), so the target is 1024 counts. A count at or below the target keeps the bit. The last kept code c and the last rejected code c + 1 are neighbours, and the search ends on whichever has the count nearer 1024 (a tie goes to c). A search takes 7 steps of 1034 us, about 7.3 ms, or one step more when every bit is rejected and code 0 is measured as well. When busy falls with done high, store trim as the new code.

If 1.000 MHz lies beyond code 127 or below code 0, range_error is set and the saved code is restored. A cancel at any step ends the search within two clocks and restores the saved code, and done stays low.

The logic has no clock but the crystal's. Stop the crystal only while busy is low. To stop it during a search, assert cancel and wait for busy to fall.

After calibration the frequency is within 1% of 1.000 MHz. The step between neighbouring codes is largest at the smallest RC product (ff_hot at -40 C), where nearer-of-two leaves about half a step.

## Real-number model

`model/jarro_model.sv` has the macro's ports (VDD and VSS as `real`, TRIM[6:0], CLK) and runs in Icarus Verilog (`iverilog -g2012`) for the SoC's simulation and for records too long for transistors. It integrates each half period: the ramp rises at I_C / (C + C_S) from the charge that SUM shares into it, crosses VTH, and the phase changes t_d = a + b / sqrt(dV/dt) later. A code change mid-ramp is integrated, and an unknown TRIM makes CLK unknown. The clock stops while VDD - VSS is under 1.5 V, and start-up is not modelled.

Its parameters are read from a text file of `name value` lines, given by the module parameter PARAM_FILE or the plusarg `+jarro_params=FILE` (default `jarro_params.txt`). Every key must be present, and a missing, repeated, unknown or garbled one stops the simulation.

| key | unit | meaning |
|---|---|---|
| c1, c2 | F | capacitance of each ramp node |
| cs_0, cs_64, cs_127 | F | SUM's capacitance at codes 0, 64 and 127, linear between |
| vth_0, vth_64, vth_127 | V | threshold at the ramp's crossing at codes 0, 64 and 127, linear between |
| i_fixed | A | current of the 24 fixed units |
| i_bit0 to i_bit6 | A | current of each trim bit |
| td_a, td_b | s, s V^0.5 s^-0.5 | delay t_d = td_a + td_b / sqrt(dV/dt) |

The model bench makes the file at each corner from block simulations: DC runs give the current of the fixed units and each bit, runs with the latch driven from the bench give each ramp's slope and starting step, and runs with the ramps forced at the slopes of codes 0, 64 and 127 give the delay and VTH at the crossing. `tools/jarro_model_bench.py` writes the file as `jarro_params.txt` in each run folder.

## Area

The charging mirror is drawn: 100.6 x 136.0 um (13,682 um²). The other blocks are not drawn yet. From their device sizes (two 27.25 x 27.25 um MIM capacitors, fifteen 1 x 131 um `res_high_po` segments, two MIM filter capacitors, the reference, two comparators and the latch) and half as much again for spacing and wiring, the macro is estimated at about 0.03 mm². The MIM capacitors can sit above the resistors, which would save about 0.003 mm². The calibration logic, routed on sky130hd, holds 532 cells (5,704 um² of cells) on a 146.5 x 146.5 um die at 25% utilisation (`make flow`).

## Period jitter

| estimate, code 64 | tt | ss_cold | ff_hot |
|---|---|---|---|
| one half period, rms | 242 ps | 299 ps | 191 ps |
| one period, rms | 376 ps | 471 ps | 293 ps |
| over 10 periods, rms | 1.53 ns | 1.88 ns | 1.21 ns |
| over 100 periods, rms | 7.9 ns | 9.2 ns | 6.4 ns |

The figures come from `make jitter` on the extracted core (`doc/jitter.txt`).

This is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. `make jitter` writes it to `doc/jitter.txt` with every term. Each half period's error is the noise voltage at the comparator's decision divided by the ramp's slope. The terms are the threshold (the 64 threshold units, and the ladder's resistors), the comparators' input-referred noise, the charging current integrated over each ramp, and the reference, whose slow noise moves VTH and I_C together and cancels. Each `res_high_po` resistor's thermal noise is its 4kTR added by hand. Note that the kit's `res_high_po` does make thermal noise in .noise on this ngspice, so the estimate replaces the simulator's resistor noise by the hand terms, and the two agree within 0.3%. The two halves of a period are correlated, because they share VTH and the unit array, and over many periods the flicker noise of the units and the comparators makes the error grow faster than the square root of the count.

## Not covered in this release

- The 32 kHz deep-sleep range.
- During the reference's start-up kick the simulation pulls an internal node of the reference to -3.9 V for a few hundred nanoseconds. This may be an artifact of the kit's charge model on long devices and has not been examined.
- Only the charging mirror is drawn. The other blocks are simulated as schematics with estimated wire loads.
