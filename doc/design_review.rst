JARRO design review
===================

The plan was reviewed against the specification before design work started, and a
second set of cases was found later by reading the plan. Each finding below has the case
that fails, its severity, the fix or the reason there is none, and the test or run that
covers it. "signoff run" means ``signoff run signoff/jarro.toml``, which CI runs whole;
"make review-runs" writes ``doc/review-runs.txt``. Figures quoted here come from the whole
circuit with the charging mirror simulated as its extracted layout and the other blocks as
their schematic netlists, except where a row names the first cut's schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - With N_0 = 60, code 64 lands at about 1.1 MHz at tt and over 1.40 MHz at ff_hot.
     - serious
     - N_0 = 24, N_L = 64, R_L about 430 kOhm, C about 1.55 pF, centred at code 64 at tt
       with the comparator and latch delay included.
     - signoff run: rows function_tt and function (osc at every corner), trim_min and
       trim_max (trim at -40 and 85 C at every corner, so ss_cold at 85 C too).
       signoff run: calibration at ff_hot, -40 C lands on code 41 with a 1.50% step and
       0.29% error, the worst being 0.65% at ff_hot, 85 C.
   * - R2
     - At ss, 85 C and code 127 any delay over 28 ns pulls f(127) under 1.25 MHz.
     - serious
     - Delay budget of 25 ns at ss 1.62 V at both temperatures at the code-127 slope.
     - signoff run: comparator bench (delay at codes 0, 64 and 127 in the running
       oscillator) at ss_cold, 20.3 ns at code 127; make review-runs: the same at ss
       1.62 V and 85 C, 17.3 ns at code 127. trim_max reads 1.307 MHz at ss_cold, 85 C.
   * - R3
     - On a 100 us ramp the oscillator runs before 1.62 V, so "first good period less the
       time of 1.62 V" goes negative; a measure on v(vdd) = 1.62 can miss at ss_cold.
     - serious
     - t_ref = tramp x 1.62 / vdd is computed, not measured. Start-up is the end of the
       first period beginning at or after t_ref after which every period is within 2% of
       the settled one, less t_ref. Bias settling counts from t_ref or the release, 0 if
       settled before. A missing crossing fails.
     - tests/test_measure.py: late start (7 us late gives 8 us with 1 us periods), early
       running (one period), a slipped period (start moves past it), no crossing (fails),
       a bias that never starts (reads the whole record after t_ref, so it fails the
       limit).
   * - R4
     - A PMOS series switch starves the cascode at ss 1.62 V, -40 C, so I_C moves with the
       supply.
     - serious
     - NMOS trim and steering switches with the gate at VDD when on.
     - signoff run: row mirror_headroom (mirror bench, code 127, RAMP1 swept from 0 V to
       VTH + 50 mV at -40 and 85 C, at every corner, ss_cold included), 0.039% at ss_cold
       on the extracted core; trim and line at ss_cold. signoff run
       signoff/jarro_mirror.toml: the same sweep to 0.65 V on the drawn core alone, 0.038%
       at ss_cold.
   * - R5
     - One fixed delay in the model errs by about 1% of the period at the code ends.
     - serious
     - Delay as a + b / sqrt(dV/dt) fitted per corner from the comparator runs at the
       slopes of codes 0, 64 and 127.
     - signoff run: row model_agreement, model bench at every corner, printing the delay,
       each term and the error at codes 0, 64 and 127. The fitted delay at ss_cold runs
       from 39.8 ns (code 0) to 20.9 ns (code 127), and the error there is at most 0.05%
       (model bench runs of the working tree before the release, build/model).
   * - R6
     - A calibration error printed in MHz passes a 50% error as 0.5.
     - serious
     - Figure is 100 abs(f - 1.000) / 1.000 from the model's period; fails when done
       never rises or range_error is set.
     - signoff run: row calibration (calibrate bench at every corner, -40 and 85 C),
       which prints error_pct from the model's measured period and fails when done stays
       low or range_error is set. The planted fault caps_double_area (both capacitors of
       twice the area) ends the search with range_error and is caught on this row.
   * - R7
     - With a PTAT threshold VTH is about 0.39 V at -40 C, and a 2 mV comparator ripple
       budget gives about 1.8% peak to peak.
     - serious
     - Ripple budget at the lowest VTH.
     - signoff run: ripple at ss_cold (0.70%); osc prints vth_v at every corner (0.395 V
       at ss_cold, 0.499 V at tt, 0.597 V at ff_hot).
   * - R8
     - A bench that measures a few microseconds after a supply ramp still sees VTH
       settling; the first period is about 13% long.
     - serious
     - Periodic benches start at full supply with .ic on the ramps and the latch and
       without uic, and check that the first and last five periods agree within 0.05%.
     - tests/test_measure.py (a drifting record fails; for the ripple bench, which checks
       once on a clean run that each phase repeats up to its ripple, an unsettled clean run
       fails and so does a ripple that starts before the settled edges); make review-runs:
       ripple at tt with no ripple reads 0.012%, under 0.1%.
   * - R9
     - With I_u cancelling, the period follows R_L C, and res_high_po moves about 6% from
       -40 to 85 C, four times the drift stretch row.
     - finding on the budget
     - None yet. The expected miss is recorded; a threshold or current with the opposite
       temperature coefficient is the route to the stretch row.
     - signoff run: drift at every corner (stretch row, printed): 6.0 to 6.3%.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - C1
     - At ff_hot ten ripple cycles are 0.77% shorter than the oscillator period, so each
       crossing slides until it sits where the ripple gives exactly that period, and the
       oscillator locks. Forty locked periods read near 0% on a circuit that fails, and
       the 0.05% settling check favours such a record.
     - serious
     - The ripple bench settles on a clean supply, checks settling only there, then
       starts the ripple at eight phases of its cycle. Each 40-period record begins with
       the period in progress when the ripple starts, and the peak to peak is taken over
       all eight records together.
     - signoff run: row ripple at every corner; tests/test_measure.py: a record that pulls
       into lock is caught when pooled with one that swings, in either order. At ff_hot
       the eight records of the first cut (schematic) read 0.337 to 0.353% each, so that circuit
       showed no lock.
   * - C2
     - A search interrupted by stopping the crystal freezes the logic on a trial code,
       35% fast at tt, and the stored good code is lost.
     - serious
     - The calibration logic must save the code before each search, restore it on a
       cancel input and on range_error, and the datasheet must say that the crystal may
       stop only while busy is low. A cancel at every step of the search is to be tested.
     - Since F1, TRIM is trim_in whenever no search runs, so a cancel or a range_error
       ends with busy low and the stored code on TRIM, and no code needs saving. signoff
       run: row logic_bench, in which the logic bench cancels at the settle and in the
       count window of every step in both ranges, with every bit kept and with every bit
       rejected (the extra code-0 step), and checks TRIM, busy and done. The cancel runs
       drive osc from a light oscillator in the testbench instead of the model, for speed.
       The planted fault cancel_keeps_trial_code (busy left high on a cancel) is caught on
       this row. The datasheet states the crystal rule.

Third review
------------

The landed first cut and the plan's third version (calibration sequence, model, layout, CI
budget, datasheet) were read again by a reviewer who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - T1
     - SUM is never reset and shares its charge into the fresh ramp at each phase change,
       so a model that takes C from the ramp's slope alone is long by C_S / C, several
       percent at code 127.
     - serious
     - The model must keep C and C_S apart, take C_S from the starting step, and measure
       t_d from the crossing to the next phase change.
     - The model keeps c1, c2 and C_S per code apart. C_S comes from the starting step of
       each ramp in a block run with the latch driven from the bench, and t_d from the
       crossing to the PH edge in a block run with the latch, drivers and switches.
       signoff run: row model_agreement prints each term and the error at codes 0, 64 and
       127 at every corner, ss_cold and ff_hot included. C_S reads about 50, 105 and 190 fF
       at codes 0, 64 and 127.
   * - T2
     - A device-a-unit extraction simulates about 430 devices and would take ripple to
       about 50 minutes a corner and CI past 120 minutes on two cores. A cascode drawn
       beside each unit with a middle node of its own neither merges nor matches the
       schematic.
     - serious
     - Each group's cascodes are one strip sharing the group's drain node, as in the
       schematic. The project's own Magic extraction (layout/extract.tcl) merges parallel
       units and writes 35 devices where signoff's own writes 606, each merged group with
       mult = N so that the kit scales its mismatch as for N units.
     - signoff run signoff/jarro_mirror.toml: lvs (36 devices and 23 ports match), pex
       (the merged netlist matches the schematic and holds 2418 fF). One osc run at tt
       took 31.4 s of CPU on the extracted core against 28.3 s on the
       schematic. make bench-times (doc/bench-times.txt) records every bench.
   * - T3
     - Kind models runs no DRC, LVS or extraction, so a slip in the layout script or in the
       merged netlist would reach every row unchecked.
     - serious
     - signoff/jarro_mirror.toml of kind analog holds the drawn core with its merged
       netlist as ``extracted`` and one row on the mirror alone (mirror_headroom, from a
       bench reference, ramp swept to 0.65 V).
     - CI runs it whole: DRC zero in both decks, LVS match, the row met at every corner.
       The planted fault bit6_unit_on_bit5 (one unit of bit 6 strapped to bit 5's node) is
       caught by its LVS.
   * - T4
     - A reset while the crystal is stopped set TRIM to mid code until the crystal ran
       again, 18% slow at ss_cold or 34% fast at ff, -40 C for the whole sleep.
     - serious
     - While rst_n is low TRIM must follow trim_in, and the register must take trim_in at
       release. The datasheet must say that trim_in holds the stored code.
     - In rtl/jarro_cal.sv TRIM is trim_in through a multiplexer whenever busy is low
       (since F1), and busy is cleared by reset. signoff run: rows logic_bench and
       logic_reset, whose reset test holds the clock stopped in both ranges, changes
       trim_in during reset and checks TRIM, resets in the middle of a search, and counts
       every unknown output after reset. The datasheet's trim procedure says that trim_in
       holds the stored code.
   * - T5
     - The CI budget left out the planted faults, each of which reruns its row at every
       corner.
     - minor
     - The faults are counted in the budget, and each is aimed at a short check: the
       start-up fault at the bias bench, the layout fault at LVS.
     - The clean-clone CI run of commit 0e30a56, with both faults: 74.6 CPU-minutes and 19.0
       minutes on eight cores (84.4 and 21.5 for commit 6da381a, before the ripple bench's
       clean run was shared by its phases).
   * - T6
     - The logic's bench has no corner, so its model has no block simulations to take
       parameters from.
     - minor
     - Parameter sets typed into tests/cases/ that put 1.000 MHz at several codes and out
       of reach at both ends.
     - tests/cases/logic_*: parameter sets written by tests/cases/logic_generate.py put
       1.000 MHz between codes 0 and 1, 2 and 3, 40 and 41, 63 and 64, 100 and 101, 124
       and 125, 126 and 127, and out of reach at both ends and far too fast, and put
       32.768 kHz at codes 0, 42, 64, 100 and 127 and out of reach at both ends, with one
       case slow enough to need the count's 18th bit. tests/test_logic_cases.py checks
       that the committed cases match the generator. signoff run: row logic_bench.
   * - T7
     - Line read 0.48% at tt on the schematic against the plan's 0.3%, and the drawn core
       adds capacitance at SUM and the ramps.
     - finding on the budget
     - The breakdown run found the comparator's input load and trip point moving with the
       supply. The input pair's body is on its tail and its loads match the second stage,
       so the trip is within 0.9 mV of VTH.
     - make line-breakdown (doc/line-breakdown.txt). signoff run: line 0.17%, 0.24% and 0.15% at
       tt, ss_cold and ff_hot on the extracted core; make crossings (doc/crossings.txt):
       0.12% to 0.30% at the five crossings.
   * - T8
     - The kit's res_high_po is noiseless, so a .noise run leaves out the ladder's and
       R_B's thermal noise and a jitter estimate reads low.
     - finding on the datasheet
     - The failing case does not hold on this ngspice. With the kit's models that sign-off
       uses, a lone res_high_po segment gives exactly its 4kTR in .noise, and the older
       model file's isnoisy=0 has no effect. Adding 4kTR on top would count the resistors
       twice, so the estimate drops the simulator's resistor noise and adds each
       resistor's 4kTR by hand in its place, and fails if the two differ by more than 5%.
     - make jitter (doc/jitter.txt): the two agree within 0.3% for R_L, the series
       segment and R_B at every corner. The datasheet gives the estimate and says how it
       was made.

Fourth review
-------------

The plan's fourth version, which adds the 32 kHz deep-sleep range, was read against the
specification by a reviewer who had no part in it, and its cases were worked by hand.
Findings F1, F2 and F3 belong to the calibration logic of the 32 kHz range.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - F1
     - After a RANGE change TRIM keeps the other range's code. At ff, -40 C the two ranges
       land on codes 41 and 42, and each running on the other's code is 1.4 to 1.8% off.
     - serious
     - TRIM is the trial code while busy and trim_in otherwise, through a multiplexer with
       no clock, and the result comes out on ``code``. A cancel, a RANGE change while busy
       and a range_error end the search with busy low. The select also drops the trial
       code while RANGE differs from the search's range, so a RANGE change with the
       crystal stopped shows the new trim_in at once. Not covered: a RANGE change that is
       undone while the crystal stays stopped brings the trial code back on TRIM, and the
       search goes on when the crystal returns (design notes).
     - signoff run: row logic_bench, with a RANGE change at every step in both ranges (TRIM
       checked before the next clock edge), changes with the clock stopped, idle and in a
       search, and the datasheet's procedure for two stored codes.
   * - F2
     - An oscillator that stops during a search ends on a wrong code with done high (code
       64, 32% fast, in both ranges).
     - serious
     - A 32 kHz window not ended 10 ms (260,000 cycles) after its settle, or a 1 MHz
       window of fewer than 64 edges, ends the whole search with range_error, and TRIM
       returns to trim_in.
     - signoff run: row logic_bench, with the oscillator stopped after a rejected and after
       a kept bit in both ranges (range_error, TRIM = trim_in, the exact time to the
       error) and two 1 MHz searches either side of the 64-edge floor. The planted fault
       timeout_read_as_slow (a timed-out 32 kHz window kept as too slow) is caught on
       this row.
   * - F3
     - At ss, 85 C, code 0 in the 32 kHz range two periods need 287 us against a 250 us
       settle, and twice the longest window is 9.2 ms against an 8 ms timeout.
     - minor
     - The 32 kHz settle is 7,800 cycles (300 us) and the timeout 260,000 cycles (10 ms).
     - signoff run: row logic_bench, whose 32 kHz searches check their length in clocks and
       whose stopped-oscillator cases check the time to range_error.
   * - F4
     - Two CPU baselines stood for the same release (35.6 and 108.8 CPU-minutes).
     - minor
     - One new measurement replaces both: ``make bench-times`` for the benches and
       ``/usr/bin/time`` around a clean-clone ``.ci/run`` for the whole.
     - ``make bench-times`` at commit 208dde2 (doc/bench-times.txt, one core a bench, at most
       four at once on eight cores) gave 96.3 CPU-minutes for the benches, and the
       clean-clone CI run of commit 4ae7691 took 95.4 CPU-minutes and 25.2 minutes on eight cores (it failed trim_32k_min and trim_32k_max, which led to the 20 ns step of the 32 kHz range). The clean-clone CI run of commit 016a6b4, after the harness's range source was made linear, took 104.2 CPU-minutes and 32.7 minutes, that of commit 30857a7 98.1 CPU-minutes and 27.3 minutes with another run beside it, and that of commit 28fc675 97.8 CPU-minutes and 27.2 minutes on a quiet machine. The budget of 90 stays open. The design notes and the pending
       list give these figures alone.
   * - F5
     - The 32 kHz delay budget (t_d at most 2% of T/2) was neither reachable (about 266 ns
       at code 127, tt) nor the one that trim_32k_max needs.
     - minor
     - The budget is t_d(ss, 85 C, code 127) - 0.76 t_d(tt, code 64) at most 0.6 us in the
       32 kHz range. The row it protects, trim_32k_max, is the test.
     - signoff run (commit 57a3845): trim_32k_max reads 43.91 kHz at ss_cold, 85 C against
       at least 40.96 kHz. The delay terms themselves were not measured, because the
       comparator bench has no 32 kHz time scale.

Review of the first release
---------------------------

The released netlists, waveforms, layout, extraction, model, logic and flow were read and
simulated, and each case below was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - G1
     - A merged extraction that lost a group's mult (bit 6 at mult = 1), every coupling
       capacitor, or every SUM and BIT capacitor still passed the pex check, which
       compares only m and needs half of Magic's capacitance.
     - serious
     - layout/extract.tcl fails unless every merged group gets its mult and the units add
       up, and writes capacitors down to 0.001 fF (0.01 fF dropped about 2% of the coupling
       on the ramps).
     - tests/test_extract.py (``make extract-check``, run by ``make test``) compares the
       merged netlist net by net with signoff's own device-a-unit extraction within 1%
       (largest difference 0.65%, 2417.6 fF in all) and fails on a dropped mult and on
       synthetic netlists with a capacitor 2% off or a mult missing. The planted fault
       mult_dropped_bit6 in signoff/jarro_mirror.toml is caught by that test.
   * - G2
     - The ladder's and R_B's res_high_po were W = 1, a width that Magic's generator does
       not draw, and no DRC flags it.
     - serious for drawing
     - Every res_high_po is at a drawn width (R_L and R_B W = 0.69, R_X and R_BX W =
       0.35), and the 1 MHz range is centred again at code 64.
     - The netlists hold res_high_po only at W = 0.69 and 0.35. signoff run (commit
       57a3845): function_tt 1.0001 MHz and function_32k_tt 32.77 kHz at tt.
   * - G3
     - At ss_cold the kick drove PB to -3.72 V and PA to -3.19 V, and the drawn array's HD
       to -1.6 V at ff_hot, through the kit pfet's drain charge partition.
     - minor
     - n+ junctions to VSS clamp PA and PB (1/0.5 nfets with gate and drain on VSS,
       because the kit's diode models stopped the transient in the kick). HD is a drain
       node inside the drawn array, where the extracted junctions stand, and is not
       clamped. The cause is in the design notes, and the pending item
       bias_kick_overstress has left.
     - The bias bench prints the lowest voltage of PA, PB and TAIL over its three runs.
       ``signoff sim signoff/jarro.toml bias`` at commit 208dde2: PA -0.51, -0.58 and
       -0.33 V, PB -0.45, -0.50 and -0.40 V at tt, ss_cold and ff_hot, and bias_startup
       7.7 us at ss_cold against 10 us.
   * - G4
     - Swapping one H and one F unit in the top row moved FD's centroid by a third of a
       pitch, and LVS and pex passed.
     - minor
     - layout/jarro_mirror.tcl stops when a group's centroid is off the array's centre or
       the outer rows differ.
     - tests/test_layout.py draws copies of the script with a swapped top pair and with
       outer rows that differ, and both stop. The planted LVS fault now moves a symmetric
       quad (bit6_quad_on_bit5), so that it passes the placement check and is caught by
       LVS.
   * - G5
     - A start edge with cancel held starts a search for one clock.
     - minor
     - A start edge while cancel is high is ignored.
     - signoff run: row logic_bench, with start while cancel is high and with start and
       cancel rising together (no busy, TRIM unchanged).
   * - G6
     - The model reads ``c1 1.52p`` as 1.52 F and accepts trailing text.
     - minor
     - The reader takes a value only as a plain decimal number with an optional exponent,
       and stops on a unit suffix or trailing text.
     - tests/test_model.py: ``c1 1.52p``, ``c1 1.52e-12 extra``, ``vth_0 0.50V`` and
       ``td_a 1e`` each stop the simulation.
   * - G7
     - In the kick the comparator's TAIL (the input pair's well) fell to -0.54 V at
       ss_cold and -0.92 V at ff_hot, held only by a 5 fF capacitor.
     - minor
     - The well's junction to the substrate is in the schematic, as the n+ junction of a
       1/0.5 nfet of about the same zero-bias capacitance, because the kit's deep n-well
       diode stopped the transient in the kick.
     - The same bias run: TAIL at least -0.50, -0.53 and -0.44 V at tt, ss_cold and
       ff_hot. signoff run (commit 57a3845): startup and startup_32k met at every corner
       (11.8 and 101.8 us at worst).
   * - G8
     - The datasheet says 7.3 ms for a search (7.24 ms), "beyond code 127" for a
       range_error that an exact hit at code 127 also gives, and lets a late load replace a
       result.
     - minor
     - The datasheet gives 7 steps of 26,885 clocks (7.24 ms), says that an exact count of
       1024 at code 127 gives range_error, and has no load input, which went with F1.
     - None beyond the logic bench. doc/datasheet.md, trim procedure.
   * - G9
     - At ss_cold a 20 us dip to 0.3 V left the oscillator 10 to 27 times slow for more
       than 250 us, and dips to 0.45 and 0.6 V took 163 and 54 us.
     - serious
     - The start-up leg senses the current through a cascode, holds its sense node on a
       0.2 pF capacitor so that the node stays where the dip left it, and compares the
       cascoded copy with an uncascoded one, which catches a choked cascode. The design
       notes give the cause and the versions tried.
     - signoff run (commit 57a3845): brownout 9.4, 10.4 and 8.4 us and brownout_32k
       86.9, 89.0 and 74.9 us at tt, ss_cold and ff_hot, every dip recovered.
       ``make brownout-sweep`` (outside CI) sweeps other depths, lengths and the
       crossings into doc/brownout-sweep.txt; on commit e4fe4d4 every dip recovered within its bar.
