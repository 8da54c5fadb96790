# JARRO

JARRO is a 1.000 MHz twin-capacitor RC relaxation oscillator on SKY130 for 1.62 to 1.98 V and -40 to 85 C, with a 32.768 kHz deep-sleep range selected by RANGE. It is the sleep and wake-up clock of a sub-GHz transceiver, and it is trimmed against the 26 MHz crystal whenever that runs.

One unit current I_u feeds both the threshold and the charging current. The latch steers (N_0 + TRIM) units into whichever capacitor is charging while the other is held at ground, and each capacitor is compared with the threshold VTH = N_L I_u R_L. I_u cancels, so each half period is

    T/2 = C R_L N_L / (N_0 + TRIM) + t_d

with N_0 = 24, N_L = 64 and t_d the comparator and latch delay. The duty cycle is 50% by symmetry. In the 32 kHz range (RANGE = 1) R_BX in series with R_B lowers I_u by M = 8, R_X above R_L raises the threshold resistance, and three unit capacitors C_X join each ramp, which together slow the oscillator by 30.5 while the supply current falls to about 3.4 uA.

```
 VDD ─┬──────────────┬───────────────────────────────────────────────┐
      │ jarro_bias   │ VBP, VBPC                                      │
      │ beta mult.   ├─► jarro_mirror (cascoded unit array)           │
      │ + start-up   │    N_L units ─────► ITH ─► jarro_ladder ─► VTH │
      └──────────────┘    N_0 + TRIM ───► SUM ─┬─ PH1 ─► RAMP1 ─┐     │
                          (NMOS switches)      └─ PH2 ─► RAMP2 ─┤     │
                                                                │     │
            jarro_caps: C1, C2 with reset switches (PH2 resets C1, PH1 resets C2)
            RAMP1 ─► jarro_comparator (+) ◄─ VTH (−) ─► S ┐
            RAMP2 ─► jarro_comparator (+) ◄─ VTH (−) ─► R ┴► jarro_latch ─► PH1, PH2, CLK
```

## Results

The figures below come from the run `signoff run signoff/jarro.toml` of commit 28fc675 (inside its clean-clone CI run) on eight cores, at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). In every whole-circuit bench the charging mirror is its drawn layout, extracted by the project's own Magic extraction (capacitance only, parallel units merged), and the other five blocks are their schematic netlists with estimated wire loads. This view is called "extracted core" below. "Worst" is over the three corners and, where a row asks, over -40 and 85 C or the two supply ramps. Rows named with _32k are the 32 kHz range (RANGE = 1), and the others the 1 MHz range.

| row | limit | tt | worst | where | view |
|---|---|---|---|---|---|
| frequency at code 64 (function_tt, function) | 0.95 to 1.05 MHz at tt, 0.70 to 1.40 MHz | 1.000 MHz | 0.820 / 1.255 MHz | ss_cold / ff_hot | extracted core |
| frequency at code 64 (function_32k_tt, function_32k) | 31.13 to 34.41 kHz at tt, 22.94 to 45.88 kHz | 32.77 kHz | 27.16 / 40.70 kHz | ss_cold / ff_hot | extracted core |
| frequency change, 1.62 to 1.98 V (line, line_32k) | at most 0.6% | 0.18%, 0.024% | 0.25%, 0.063% | ss_cold | extracted core |
| period deviation with 50 mVpp 13 MHz ripple (ripple) | at most 1.5% | 0.15% | 0.75% | ss_cold | extracted core |
| start-up after 1.62 V (startup) | at most 20 us | 10.8 us | 11.8 us | ss_cold, 1 us ramp | extracted core |
| start-up after 1.62 V (startup_32k) | at most 200 us | 77.6 us | 101.8 us | ss_cold, 1 us ramp | extracted core |
| bias settling (bias_startup) | at most 10 us | 6.9 us | 7.7 us | ss_cold | extracted core |
| recovery after 20 us dips to 0.3, 0.45, 0.6, 0.9 V (brownout) | at most 20 us | 9.4 us | 10.4 us | ss_cold | extracted core |
| recovery after the same dips (brownout_32k) | at most 200 us | 86.9 us | 89.0 us | ss_cold | extracted core |
| RANGE change, both ways (range_switch) | at most 200 us | 56.6 us | 69.1 us | ss_cold | extracted core |
| duty cycle (duty, duty_32k) | 45 to 55% | 50.02%, 50.01% | 50.03%, 50.02% | ff_hot | extracted core |
| duty cycle, mismatch samples (duty_mismatch 20, duty_mismatch_32k 10) | 45 to 55% | 49.42 to 51.19%, 49.40 to 51.09% | 51.19%, 51.09% | tt | extracted core |
| supply current (current, current_32k) | at most 60 uA, at most 5 uA | 27.5 uA, 3.35 uA | | tt only | extracted core |
| code 0 (trim_min, trim_32k_min) | at most 0.80 MHz, at most 26.21 kHz | 0.287 MHz, 9.24 kHz | 0.373 MHz, 11.87 kHz | ff_hot, -40 C | extracted core |
| code 127 (trim_max, trim_32k_max) | at least 1.25 MHz, at least 40.96 kHz | 1.736 MHz, 57.48 kHz | 1.313 MHz, 43.91 kHz | ss_cold, 85 C | extracted core |
| mirror headroom at code 127 (mirror_headroom, own row) | at most 0.1% | 0.020% | 0.039% | ss_cold | extracted core |
| drift, -40 to 85 C (drift, drift_32k, stretch) | at most 1.5% | 5.91%, 5.84% | 6.14%, 6.01% (missed) | ff_hot | extracted core |
| comparator delay (stretch) | at most 5 ns | 28.5 ns | 39.3 ns (missed) | ss_cold, code 0 | extracted core |
| model against circuit at codes 0, 64, 127 (model_agreement, model_agreement_32k) | at most 1% | 0.11%, 0.059% | 0.18%, 0.15% | ff_hot | model and extracted core |
| error after calibration (calibration, calibration_32k) | at most 1% | 0.56%, 0.34% | 0.69%, 0.48% | ff_hot, -40 C | model |
| logic bench failures, unknown outputs after reset (logic_bench, logic_reset) | 0 | 0, 0 | | no corner | RTL in Icarus |
| setup and hold slack, 5% derate (flow_setup, flow_hold) | at least 0 | | 4.27 ns, 0.12 ns | slow and fast | routed logic |
| routing, antenna and unrouted-net violations (flow_violations) | 0 | 0 | | | routed logic |

The threshold is 0.493 V at tt, 0.391 V at ss_cold and 0.589 V at ff_hot in the 1 MHz range, and 0.472, 0.367 and 0.567 V in the 32 kHz range (vth_v of the osc bench, the 32 kHz ones from `signoff sim` at commit 57a3845). The rows marked missed are stretch rows, which gate nothing. The datasheet (`doc/datasheet.md`) covers both ranges: every row at every corner, in tables that `make datasheet-table` writes from a sign-off run, the range change, the trim procedure with a stored code for each range, the model and the jitter estimate.

The drawn core has a configuration of its own, `signoff/jarro_mirror.toml` (kind analog). Its run ends SIGNOFF PASS: no DRC violation in the kit's KLayout deck or in Magic's full rules, LVS matches (36 devices and 23 ports), the merged netlist matches the schematic and holds 2418 fF of wiring, and its row, the charging current's change at code 127 as the ramp goes from 0 to 0.65 V with a bench reference current, reads at most 0.038% (ss_cold) against 0.1%. `tests/test_extract.py` compares the merged netlist net by net with a device-a-unit extraction (largest difference 0.65%).

Beyond sign-off, `make crossings` runs each block's shortest bench, the 32 kHz rows' shortest benches and the brownout bench at five crossings of the ranges, `make mismatch` runs fixed-seed mismatch samples of the frequency and the trim ends in both ranges, and `make brownout-sweep` sweeps deeper and longer dips. Their records (`doc/crossings.txt`, `doc/mismatch.txt`, `doc/brownout-sweep.txt`) each name the commit of the circuit they ran on (commit e4fe4d4 for all three). At the crossings every row is met except the rows stated for tt alone, which `--corner` places there too, and the stretch comparator delay; every mismatch sample meets its row; and every dip of the brownout sweep recovers within the bar of its range. `make line-breakdown` splits the line figure into its contributors (`doc/line-breakdown.txt`).

## Drawn core

![drawn core](doc/jarro_mirror_layout.png)

`layout/jarro_mirror.tcl` draws the charging mirror in Magic, 100.6 x 136.0 um (13,682 um2). The 215 units (0.42/20 PMOS) sit in three rows of 73 columns inside a ring of 160 dummy units. Every group is placed symmetrically about the centre in both directions, with bit 0 at the centre and the threshold units interleaved with the fixed units. Each group's cascodes form one strip below the array, and the trim, dump and steering switches are placed along the bottom edge, nearest the capacitors. `layout/extract.tcl` writes the merged netlist that every whole-circuit bench simulates. It has 35 devices where a device-a-unit extraction has 606, and an oscillator run at tt took 31 s of CPU on it against 28 s on the schematic.

## Running it

You need the tools of this machine: ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, KLayout's Python module (`$PYTHON_EXE`) for the layout picture, matplotlib for the datasheet's curves, and `signoff`, the project's sign-off command. `signoff` judges every row against the specification's locked limits, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make          # netlist the leaf cells, draw and extract the core, run the oscillator at mid code at tt
    make test     # netlists, layout, the measurement tests, and signoff run on every configuration in signoff/

`.ci/run` installs what it needs and calls `make test`. A clean-clone CI run of commit 4ae7691 took 25.2 minutes and 95.4 CPU-minutes on eight cores, with the 32 kHz range still at a 100 ns step (it failed two 32 kHz trim rows on a 0.45% period glitch, which the 20 ns step removed). With both ranges at 20 ns, a clean-clone CI run of commit 7940a46 passed in 32.4 minutes and 120.2 CPU-minutes on eight cores. A behavioural source in the bench harness had slowed every run (the comparator bench about 15 times); with it made linear and the 32 kHz range at 50 ns, the clean-clone CI run of commit 016a6b4 took 32.7 minutes and 104.2 CPU-minutes and failed two 32 kHz trim rows on short periods, so that range steps at 20 ns again. The clean-clone CI run of commit 30857a7, with the model and calibration logic of both ranges, passed in 27.3 minutes and 98.1 CPU-minutes on eight cores, while a datasheet plot run of about 19 CPU-minutes ran beside it. On a quiet machine (about 1% steal) the clean-clone CI run of commit 28fc675, with the calibrate bench's runs shared by both ranges, passed in 27.2 minutes and 97.8 CPU-minutes, so the budget of 90 stays open. `doc/bench-times.txt` gives the CPU time of each bench (96.3 CPU-minutes in all at commit 208dde2, one core a bench, at most four at once on eight cores), and the CPU budget of 90 CPU-minutes stands open in `signoff/pending`.

These targets run outside CI and record their results, failures too:

| target | record |
|---|---|
| `make crossings` | `doc/crossings.txt` |
| `make mismatch` | `doc/mismatch.txt` |
| `make brownout-sweep` | `doc/brownout-sweep.txt` |
| `make line-breakdown` | `doc/line-breakdown.txt` |
| `make bench-times` | `doc/bench-times.txt`, the CPU time of each sign-off bench |
| `make review-runs` | `doc/review-runs.txt`, the runs that the design review asks for beyond sign-off |
| `make layout-png` | `doc/jarro_mirror_layout.png` |
| `make jitter` | `doc/jitter.txt`, the period-jitter estimate from .noise |
| `make datasheet-plots` | the curves of `doc/datasheet.md` |
| `make datasheet-table` | the characteristics tables of `doc/datasheet.md`, from the sign-off run in `RUN` (default `build/signoff/jarro`) of the commit in `COMMIT` |

`make model` runs the model bench at tt, `make logic-bench` the calibration logic's bench and `make flow` the logic's OpenROAD flow, each as sign-off runs it.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | the six leaf cells |
| `model/jarro_model.sv` | the real-number model |
| `rtl/jarro_cal.sv` | the calibration logic |
| `flow/` | the OpenROAD flow settings and timing scripts of the calibration logic |
| `layout/` | the Magic scripts that draw and extract the charging mirror |
| `spice/jarro.spice` | the top level, with the TRIMB inverters and estimated wire loads between blocks |
| `benches/` | the sign-off decks, the model's block decks in `benches/model/`, the Icarus testbenches, and `benches/blocks/` the block testbenches |
| `tools/` | the measurements that turn each bench's waveforms into figures, and the scripts of the sweeps |
| `tests/` | tests of the measurements on synthetic waveforms in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | the configurations of the crossings, mismatch and brownout sweeps, outside sign-off |
| `doc/` | the datasheet, design notes, the design review table and the records of the sweeps |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TRIM[6:0] | input | trim code, mid code 64; a higher code raises the frequency |
| RANGE | input | 0: 1 MHz range, 1: 32.768 kHz deep-sleep range; RANGEB comes from a kit inverter inside |
| CLK | output | oscillator clock, from the latch through a kit buffer (drives a flip-flop clock pin and 50 fF) |

The calibration logic `jarro_cal` (`rtl/jarro_cal.sv`):

| port | direction | description |
|---|---|---|
| clk | input | 26 MHz crystal clock, the only clock of the logic |
| rst_n | input | asynchronous assert, release synchronised to clk |
| start | input | a rising edge while idle, with cancel low, starts a search in the range that `range` selects |
| cancel | input | ends a search; a start edge while cancel is high is ignored |
| range | input | the macro's RANGE; a change while busy ends the search |
| osc | input | JARRO CLK, asynchronous, through a two-flop synchroniser |
| trim_in[6:0] | input | the stored code of the selected range, switched with RANGE by the SoC |
| trim[6:0] | output | to JARRO TRIM[6:0]: the trial code while busy, trim_in otherwise (no clock needed) |
| code[6:0] | output | the result of the last search, valid while done is high |
| busy, done, range_error | output | search running; ended on a bracketed code; target out of reach or oscillator stopped |

The trim procedure for the two stored codes and the model's parameter file are described in `doc/datasheet.md`. The flow bench prints the worst register-to-register setup slack beside the input-constrained one at each corner, because the worst path overall is the osc input's.
