# JARRO

JARRO is a 1.000 MHz twin-capacitor RC relaxation oscillator on SKY130 for 1.62 to 1.98 V and -40 to 85 C. It is the sleep and wake-up clock of a sub-GHz transceiver, and it is trimmed against the 26 MHz crystal whenever that runs.

One unit current I_u feeds both the threshold and the charging current. The latch steers (N_0 + TRIM) units into whichever capacitor is charging while the other is held at ground, and each capacitor is compared with the threshold VTH = N_L I_u R_L. I_u cancels, so each half period is

    T/2 = C R_L N_L / (N_0 + TRIM) + t_d

with N_0 = 24, N_L = 64 and t_d the comparator and latch delay. The duty cycle is 50% by symmetry.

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

The figures below come from the run `signoff run signoff/jarro.toml` in the clean-clone CI run of commit 0e30a56 (the circuit of commit 8b45050), at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). In every whole-circuit bench the charging mirror is its drawn layout, extracted by the project's own Magic extraction (capacitance only, parallel units merged), and the other five blocks are their schematic netlists with estimated wire loads. This view is called "extracted core" below. "Worst" is over the three corners and, where a row asks, over -40 and 85 C or the two supply ramps.

| row | limit | tt | worst | where | view |
|---|---|---|---|---|---|
| frequency at code 64 (function_tt, function) | 0.95 to 1.05 MHz at tt, 0.70 to 1.40 MHz | 1.000 MHz | 0.816 / 1.261 MHz | ss_cold / ff_hot | extracted core |
| frequency change, 1.62 to 1.98 V (line) | at most 0.6% | 0.17% | 0.24% | ss_cold | extracted core |
| period deviation with 50 mVpp 13 MHz ripple (ripple) | at most 1.5% | 0.14% | 0.70% | ss_cold | extracted core |
| start-up after 1.62 V (startup) | at most 20 us | 5.5 us | 6.7 us | ss_cold, 1 us ramp | extracted core |
| bias settling (bias_startup) | at most 10 us | 4.1 us | 4.9 us | ss_cold | extracted core |
| duty cycle (duty) | 45 to 55% | 50.01% | 50.03% | ff_hot | extracted core |
| duty cycle, 20 mismatch samples (duty_mismatch) | 45 to 55% | 49.12 to 51.44% | 51.44% | sample 18 | extracted core |
| supply current (current) | at most 60 uA | 27.8 uA | | tt only | extracted core |
| code 0 (trim_min) | at most 0.80 MHz | 0.287 MHz | 0.375 MHz | ff_hot, -40 C | extracted core |
| code 127 (trim_max) | at least 1.25 MHz | 1.640 MHz | 1.307 MHz | ss_cold, 85 C | extracted core |
| mirror headroom at code 127 (mirror_headroom, own row) | at most 0.1% | 0.020% | 0.039% | ss_cold | extracted core |
| drift, -40 to 85 C (stretch) | at most 1.5% | 5.92% | 6.15% (missed) | ff_hot | extracted core |
| comparator delay (stretch) | at most 5 ns | 28.3 ns | 39.2 ns (missed) | ss_cold, code 0 | extracted core |
| model against circuit at codes 0, 64, 127 (model_agreement) | at most 1% | 0.11% | 0.19% | ff_hot, code 127 | model and extracted core |
| error after calibration (calibration) | at most 1% | 0.54% | 0.65% | ff_hot, 85 C | model |
| logic bench failures, unknown outputs after reset (logic_bench, logic_reset) | 0 | 0, 0 | | no corner | RTL in Icarus |
| setup and hold slack, 5% derate (flow_setup, flow_hold) | at least 0 | | 4.28 ns, 0.16 ns | slow and fast | routed logic |
| routing, antenna and unrouted-net violations (flow_violations) | 0 | 0 | | | routed logic |

The threshold is 0.499 V at tt, 0.395 V at ss_cold and 0.597 V at ff_hot (vth_v of the osc bench). The rows marked missed are stretch rows, which gate nothing. The model, calibration and logic rows come from one `signoff run signoff/jarro.toml` on this release, whose table is `doc/signoff-table.md`, and the transistor rows of that run agree with the figures above. The datasheet (`doc/datasheet.md`) gives every row at every corner, the trim procedure, the model and the jitter estimate.

The drawn core has a configuration of its own, `signoff/jarro_mirror.toml` (kind analog). Its run ends SIGNOFF PASS: no DRC violation in the kit's KLayout deck or in Magic's full rules, LVS matches (36 devices and 23 ports), the merged netlist matches the schematic and holds 2418 fF of wiring, and its row, the charging current's change at code 127 as the ramp goes from 0 to 0.65 V with a bench reference current, reads at most 0.038% (ss_cold) against 0.1%.

Beyond sign-off, `make crossings` runs each block's shortest bench at five crossings of the ranges (`doc/crossings.txt`), where every binding row is met and line reads at most 0.30% (ss 1.62 V, -40 C, resistors and capacitors low). `make mismatch` runs 20 fixed-seed mismatch samples (`doc/mismatch.txt`): the frequency at code 64 spreads from 0.985 to 1.023 MHz at tt (sigma 1.3%), code 127 reads at least 1.290 MHz at ss_cold, 85 C and code 0 at most 0.385 MHz at ff_hot, -40 C, so the trim range covers mismatch. `make line-breakdown` splits the line figure into its contributors (`doc/line-breakdown.txt`).

## Drawn core

![drawn core](doc/jarro_mirror_layout.png)

`layout/jarro_mirror.tcl` draws the charging mirror in Magic, 100.6 x 136.0 um (13,682 um2). The 215 units (0.42/20 PMOS) sit in three rows of 73 columns inside a ring of 160 dummy units. Every group is placed symmetrically about the centre in both directions, with bit 0 at the centre and the threshold units interleaved with the fixed units. Each group's cascodes form one strip below the array, and the trim, dump and steering switches are placed along the bottom edge, nearest the capacitors. `layout/extract.tcl` writes the merged netlist that every whole-circuit bench simulates. It has 35 devices where a device-a-unit extraction has 606, and an oscillator run at tt took 31 s of CPU on it against 28 s on the schematic.

## Running it

You need the tools of this machine: ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, KLayout's Python module (`$PYTHON_EXE`) for the layout picture, matplotlib for the datasheet's curves, and `signoff`, the project's sign-off command. `signoff` judges every row against the specification's locked limits, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make          # netlist the leaf cells, draw and extract the core, run the oscillator at mid code at tt
    make test     # netlists, layout, the measurement tests, and signoff run on every configuration in signoff/

`.ci/run` installs what it needs and calls `make test`. On a clean clone of commit 0e30a56, before the model, the calibration logic and its flow, it took 19 minutes and 74.6 CPU-minutes on eight cores. With them, a clean-clone CI run of commit 7425d9e passed in 31.6 minutes and 108.8 CPU-minutes on eight cores, over the budget of 90 CPU-minutes, which stands open in `signoff/pending`. `doc/bench-times.txt` gives the CPU time of each transistor bench.

These targets run outside CI and record their results, failures too:

| target | record |
|---|---|
| `make crossings` | `doc/crossings.txt` |
| `make mismatch` | `doc/mismatch.txt` |
| `make line-breakdown` | `doc/line-breakdown.txt` |
| `make bench-times` | `doc/bench-times.txt`, the CPU time of each sign-off bench |
| `make review-runs` | `doc/review-runs.txt`, the runs that the design review asks for beyond sign-off |
| `make layout-png` | `doc/jarro_mirror_layout.png` |
| `make jitter` | `doc/jitter.txt`, the period-jitter estimate from .noise |
| `make datasheet-plots` | the curves of `doc/datasheet.md` |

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
| `sweeps/` | the configurations of the crossings and mismatch sweeps, outside sign-off |
| `doc/` | the datasheet, design notes, the design review table and the records of the sweeps |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TRIM[6:0] | input | trim code, mid code 64; a higher code raises the frequency |
| CLK | output | oscillator clock, from the latch through a kit buffer (drives a flip-flop clock pin and 50 fF) |

The calibration logic's ports, the trim procedure and the model's parameter file are described in `doc/datasheet.md`.
