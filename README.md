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

Every figure below comes from the schematic netlists (no layout is extracted yet), in the run `signoff run signoff/jarro.toml` at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). "Worst" is over those corners and, where a row asks, over -40 and 85 C or the two supply ramps.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| frequency at code 64 (function_tt, function) | 0.95 to 1.05 MHz at tt, 0.70 to 1.40 MHz | 1.000 MHz | 0.819 / 1.259 MHz | ss_cold / ff_hot |
| frequency change, 1.62 to 1.98 V (line) | at most 0.6% | 0.48% | 0.48% | tt |
| period deviation with 50 mVpp 13 MHz ripple (ripple) | at most 1.5% | 0.21% | 0.36% | ff_hot |
| start-up after 1.62 V (startup) | at most 20 us | 6.4 us | 7.0 us | ss_cold, 1 us ramp |
| bias settling (bias_startup) | at most 10 us | 4.9 us | 6.6 us | ss_cold |
| duty cycle (duty) | 45 to 55% | 50.00% | 49.98% | ss_cold |
| duty cycle, 20 mismatch samples (duty_mismatch) | 45 to 55% | 49.26 to 50.56% | 49.26% | sample 13 |
| supply current (current) | at most 60 uA | 27.4 uA | | tt only |
| code 0 (trim_min) | at most 0.80 MHz | 0.289 MHz | 0.376 MHz | ff_hot, -40 C |
| code 127 (trim_max) | at least 1.25 MHz | 1.641 MHz | 1.308 MHz | ss_cold, 85 C |
| mirror headroom at code 127 (mirror_headroom, own row) | at most 0.1% | 0.020% | 0.039% | ss_cold |
| drift, -40 to 85 C (stretch) | at most 1.5% | 6.19% | 6.26% (missed) | ff_hot |
| comparator delay (stretch) | at most 5 ns | 16.7 ns | 28.7 ns (missed) | ss_cold, code 0 |

The threshold is 0.499 V at tt, 0.395 V at ss_cold and 0.597 V at ff_hot (vth_v of the osc bench). The rows marked missed are stretch rows, which gate nothing. The rows of the model, the calibration logic and its flow are not built yet and stand in `signoff/pending`, as do the drawn core and the datasheet.

## Running it

You need the tools of this machine: ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the project's sign-off command. `signoff` judges every row against the specification's locked limits, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make          # netlist the leaf cells and run the oscillator at mid code at tt
    make test     # netlists, the measurement tests, and signoff run on every configuration in signoff/

`make review-runs` adds the runs that the design review asks for beyond sign-off and writes them to `doc/review-runs.txt`.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | the six leaf cells |
| `spice/jarro.spice` | the top level, with the TRIMB inverters and estimated wire loads between blocks |
| `benches/` | the sign-off decks, and `benches/blocks/` the block testbenches |
| `tools/jarro_measure.py` | the measurements that turn each bench's waveforms into figures |
| `tests/` | tests of the measurements on synthetic waveforms in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TRIM[6:0] | input | trim code, mid code 64; a higher code raises the frequency |
| CLK | output | oscillator clock, from the latch through a kit buffer (drives a flip-flop clock pin and 50 fF) |
