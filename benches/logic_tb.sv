// Calibration logic testbench

`timescale 1ns / 1ps

module logic_tb;

  localparam real HALF_PERIOD_NS = 19.231;
  localparam int SETTLE_CYCLES = 260;
  localparam int WINDOW_CYCLES = 26624;
  localparam int STEP_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES + 1;
  localparam int SEARCH_LIMIT = 9 * STEP_CYCLES;
  localparam int SETTLE_CYCLES_32K = 7800;
  localparam int TIMEOUT_CYCLES_32K = 260000;
  localparam int CANCEL_LIMIT = 3;

  // A 32 kHz window is at least 32 periods of the fastest trial, so a point this far into it
  // is inside the window with every stand-in that the bench runs
  localparam int WINDOW_PROBE_32K = 3000;

  logic clk = 1'b0;
  bit clock_running = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic cancel = 1'b0;
  logic range = 1'b0;
  logic [6:0] stored_1mhz = 7'd0;
  logic [6:0] stored_32khz = 7'd0;
  wire [6:0] trim_in;
  wire [6:0] trim;
  wire [6:0] code;
  wire busy, done, range_error, osc;
  real supply = 1.8;
  real ground = 0.0;

  int cycle = 0;
  int start_cycle = 0;
  logic [6:0] last_trial;
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  wire model_clk;
  bit stand_in_on = 1'b0;
  int stand_in_hz = 0;
  logic stand_in = 1'b0;

  // Keep a stored code for each range and switch it with RANGE, as the SoC does
  assign trim_in = range ? stored_32khz : stored_1mhz;

  jarro_model oscillator (.VDD(supply), .VSS(ground), .TRIM(trim), .RANGE(range), .CLK(model_clk));

  // Light stand-in oscillator, its frequency in proportion to 24 + code in either range. Tests
  // of control and stopping run it in place of the model, which costs about 0.3 s of CPU per
  // simulated millisecond.
  always begin
    wait (stand_in_on && stand_in_hz > 0 && !$isunknown(trim));
    #(0.5e9 * 88.0 / (stand_in_hz * (24.0 + trim)));
    if (stand_in_hz > 0) stand_in = ~stand_in;
  end

  assign osc = stand_in_on ? stand_in : model_clk;

  jarro_cal calibration (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cancel(cancel),
      .range(range),
      .osc(osc),
      .trim_in(trim_in),
      .trim(trim),
      .code(code),
      .busy(busy),
      .done(done),
      .range_error(range_error)
  );

  // Crystal clock, stopped on request
  always #(HALF_PERIOD_NS) if (clock_running) clk = ~clk;

  always @(posedge clk) cycle++;

  // Record one check
  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("check %s: pass", name);
    else begin
      failures++;
      $display("check %s: FAIL (%s)", name, detail);
    end
  endtask

  // Count outputs that are X or Z
  task automatic count_unknown(input string moment);
    int unknown;
    unknown = $isunknown(trim) + $isunknown(code) + $isunknown(busy) + $isunknown(done) +
              $isunknown(range_error);
    $display("outputs after %s: trim %b code %b busy %b done %b range_error %b", moment, trim,
             code, busy, done, range_error);
    unknown_outputs += unknown;
  endtask

  function automatic string outputs();
    return $sformatf("range %b trim_in %0d trim %0d code %0d busy %b done %b range_error %b",
                     range, trim_in, trim, code, busy, done, range_error);
  endfunction

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Wait for a clock count measured from the last start
  task automatic wait_until(input int offset);
    if (cycle < start_cycle + offset) repeat (start_cycle + offset - cycle) @(posedge clk);
    #1;
  endtask

  // Store a code for the selected range
  task automatic store(input logic [6:0] value);
    if (range) stored_32khz = value;
    else stored_1mhz = value;
  endtask

  // Bring the logic up in a range with its stored code. The other range's code differs from
  // every code that the bench expects.
  task automatic power_up(input logic selected, input logic [6:0] stored);
    range = selected;
    stored_1mhz = selected ? stored ^ 7'h2a : stored;
    stored_32khz = selected ? stored : stored ^ 7'h2a;
    #1 rst_n = 1'b0;
    clock_running = 1'b1;
    clocks(4);
    @(negedge clk) rst_n = 1'b1;
    clocks(4);
    @(negedge clk);
  endtask

  // Switch the model off and run the stand-in
  task automatic use_stand_in();
    supply = 0.0;
    stand_in_on = 1'b1;
    $display("oscillator: stand-in at %0d Hz at code 64", stand_in_hz);
  endtask

  task automatic start_search();
    @(negedge clk) start = 1'b1;
    @(posedge clk) #1 start_cycle = cycle;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_cancel();
    @(negedge clk) cancel = 1'b1;
    @(negedge clk) cancel = 1'b0;
  endtask

  // Wait for busy to fall, bounded by a clock count
  task automatic wait_idle(input int limit, output int waited);
    int first;
    first = cycle;
    fork : watch
      wait (busy === 1'b0);
      repeat (limit) @(posedge clk);
    join_any
    disable watch;
    #1 waited = cycle - first;
  endtask

  // Wait for a number of decisions, each seen as a new trial code, or for the search to end.
  // The last code is a module variable because Icarus waits on no automatic variable.
  task automatic wait_decisions(input int count);
    repeat (count) begin
      last_trial = trim;
      wait (trim !== last_trial || busy !== 1'b1);
    end
  endtask

  // Go to the middle of the settle or into the window of a step
  task automatic go_to_step(input int step, input int phase);
    int settle;
    settle = range ? SETTLE_CYCLES_32K : SETTLE_CYCLES;
    wait_decisions(step);
    clocks(phase == 0 ? settle / 2 : settle + (range ? WINDOW_PROBE_32K : WINDOW_CYCLES / 2));
  endtask

  // Trial code of a step when the oscillator keeps every bit or rejects every bit
  function automatic logic [6:0] every_bit_trial(input bit kept, input int step);
    return kept ? 7'(128 - (64 >> step)) : 7'(64 >> step);
  endfunction

  function automatic string phase_name(input int phase);
    return phase == 0 ? "settle" : "window";
  endfunction

  // One whole search against the expected answer
  task automatic search_test();
    int selected, stored, final_code, expect_done, expect_range_error, clocks_min, clocks_max;
    int waited, length;
    if (!$value$plusargs("range=%d", selected) || !$value$plusargs("trim_in=%d", stored) ||
        !$value$plusargs("final_code=%d", final_code) ||
        !$value$plusargs("done=%d", expect_done) ||
        !$value$plusargs("range_error=%d", expect_range_error) ||
        !$value$plusargs("clocks_min=%d", clocks_min) ||
        !$value$plusargs("clocks_max=%d", clocks_max))
      $fatal(1, "logic_tb: the search test misses a plusarg of its expected answer");

    power_up(selected[0], stored[6:0]);
    start_search();
    wait_idle(clocks_max + 100, waited);
    length = cycle - start_cycle;
    $display("search: busy for %0d clocks, %s", length, outputs());
    check("search_ends", busy === 1'b0, $sformatf("busy after %0d clocks", waited));
    check("search_length", length >= clocks_min && length <= clocks_max,
          $sformatf("busy for %0d clocks, expected %0d to %0d", length, clocks_min, clocks_max));
    check("done", done === expect_done[0], $sformatf("done %b, expected %0d", done, expect_done));
    check("range_error", range_error === expect_range_error[0],
          $sformatf("range_error %b, expected %0d", range_error, expect_range_error));
    if (expect_done)
      check("final_code", code === final_code[6:0],
            $sformatf("code %0d, expected %0d", code, final_code));
    check("idle_trim_in", trim === stored[6:0], outputs());

    // Store the result as the SoC does
    if (done === 1'b1) store(code);
    #1 check(expect_range_error ? "stored_code_kept" : "result_on_trim", trim === final_code[6:0],
             $sformatf("%s, expected trim %0d", outputs(), final_code));

    // Hold the code once idle
    clocks(2 * STEP_CYCLES / 10);
    check("code_held", trim === final_code[6:0] && busy === 1'b0 &&
          (expect_done == 0 || code === final_code[6:0]), outputs());
  endtask

  // Cancel in the settle and in the window of every step
  task automatic cancel_test();
    int selected, stored, steps, kept, waited;
    logic [6:0] trial, expected_trial;
    string name;
    if (!$value$plusargs("range=%d", selected) || !$value$plusargs("trim_in=%d", stored) ||
        !$value$plusargs("steps=%d", steps) || !$value$plusargs("kept=%d", kept) ||
        !$value$plusargs("stand_in_hz=%d", stand_in_hz))
      $fatal(1, "logic_tb: the cancel test needs +range, +trim_in, +steps, +kept and +stand_in_hz");

    use_stand_in();
    power_up(selected[0], stored[6:0]);
    for (int step = 0; step < steps; step++)
      for (int phase = 0; phase < 2; phase++) begin
        name = $sformatf("cancel_step%0d_%s", step, phase_name(phase));
        start_search();
        go_to_step(step, phase);
        if (busy !== 1'b1) begin
          check(name, 1'b0, $sformatf("search ended ahead of the cancel, %s", outputs()));
          continue;
        end
        trial = trim;
        expected_trial = every_bit_trial(kept != 0, step);

        // Cancel and watch busy fall
        @(negedge clk) cancel = 1'b1;
        wait_idle(CANCEL_LIMIT, waited);
        @(negedge clk) cancel = 1'b0;
        check(name, trial === expected_trial && busy === 1'b0 && trim === stored[6:0] &&
              done === 1'b0 && range_error === 1'b0,
              $sformatf("trial code %0d, expected %0d, then %s after %0d clocks, stored code %0d",
                        trial, expected_trial, outputs(), waited, stored));

        // Stay idle on the stored code
        clocks((range ? SETTLE_CYCLES_32K : SETTLE_CYCLES) + 10);
        check({name, "_held"}, busy === 1'b0 && trim === stored[6:0], outputs());
      end
  endtask

  // Change RANGE in the settle and in the window of every step, then with the crystal stopped
  task automatic range_test();
    int selected, stored, steps, kept, waited;
    logic [6:0] trial, expected_trial;
    bit at_once;
    string name;
    if (!$value$plusargs("range=%d", selected) || !$value$plusargs("trim_in=%d", stored) ||
        !$value$plusargs("steps=%d", steps) || !$value$plusargs("kept=%d", kept) ||
        !$value$plusargs("stand_in_hz=%d", stand_in_hz))
      $fatal(1, "logic_tb: the range test needs +range, +trim_in, +steps, +kept and +stand_in_hz");

    use_stand_in();
    power_up(selected[0], stored[6:0]);
    for (int step = 0; step < steps; step++)
      for (int phase = 0; phase < 2; phase++) begin
        name = $sformatf("range_step%0d_%s", step, phase_name(phase));
        start_search();
        go_to_step(step, phase);
        if (busy !== 1'b1) begin
          check(name, 1'b0, $sformatf("search ended ahead of the change, %s", outputs()));
          continue;
        end
        trial = trim;
        expected_trial = every_bit_trial(kept != 0, step);

        // Change RANGE between clock edges and look at TRIM before the next edge
        @(negedge clk) range = ~range;
        #1 at_once = trim === trim_in;
        wait_idle(CANCEL_LIMIT, waited);
        check(name, trial === expected_trial && at_once && busy === 1'b0 && trim === trim_in &&
              done === 1'b0 && range_error === 1'b0,
              $sformatf("trial code %0d, expected %0d, trim_in at once %b, then %s after %0d clocks",
                        trial, expected_trial, at_once, outputs(), waited));

        // Return to the first range
        @(negedge clk) range = ~range;
        #1 check({name, "_back"}, busy === 1'b0 && trim === stored[6:0], outputs());
        clocks((range ? SETTLE_CYCLES_32K : SETTLE_CYCLES) + 10);
        check({name, "_held"}, busy === 1'b0 && trim === stored[6:0], outputs());
      end

    // Change RANGE while idle with the crystal stopped
    @(negedge clk) clock_running = 1'b0;
    #100 range = ~range;
    #1 check("range_idle_stopped", trim === trim_in && trim === (stored[6:0] ^ 7'h2a), outputs());
    #100 range = ~range;
    #1 check("range_idle_stopped_back", trim === stored[6:0] && busy === 1'b0, outputs());
    #100 clock_running = 1'b1;
    clocks(4);

    // Change RANGE in a search with the crystal stopped
    start_search();
    go_to_step(2, 1);
    trial = trim;
    @(negedge clk) clock_running = 1'b0;
    #500 range = ~range;
    #1 check("range_search_stopped", trial === every_bit_trial(kept != 0, 2) &&
             trim === trim_in && trim === (stored[6:0] ^ 7'h2a),
             $sformatf("%s, trial code %0d", outputs(), trial));
    #1000 clock_running = 1'b1;
    wait_idle(CANCEL_LIMIT, waited);
    check("range_search_restart", busy === 1'b0 && done === 1'b0 && range_error === 1'b0 &&
          trim === trim_in, $sformatf("%s after %0d clocks", outputs(), waited));
    @(negedge clk) range = ~range;
    #1 check("range_search_back", busy === 1'b0 && trim === stored[6:0], outputs());
  endtask

  // Stop the oscillator after a number of decisions
  task automatic stop_test();
    int selected, stored, stop_after, expected_trial, limit, stop_cycle, waited;
    logic [6:0] trial;
    if (!$value$plusargs("range=%d", selected) || !$value$plusargs("trim_in=%d", stored) ||
        !$value$plusargs("stop_after=%d", stop_after) ||
        !$value$plusargs("trial=%d", expected_trial) ||
        !$value$plusargs("stand_in_hz=%d", stand_in_hz))
      $fatal(1, "logic_tb: the stop test needs +range, +trim_in, +stop_after, +trial, +stand_in_hz");

    use_stand_in();
    power_up(selected[0], stored[6:0]);
    start_search();
    wait_decisions(stop_after);
    trial = trim;
    stand_in_hz = 0;
    stop_cycle = cycle;
    $display("oscillator stopped on trial code %0d", trial);

    // The window after the stop must end the search with range_error
    limit = range ? SETTLE_CYCLES_32K + TIMEOUT_CYCLES_32K : STEP_CYCLES;
    wait_idle(limit + 10, waited);
    waited = cycle - stop_cycle;
    check("stop_trial", trial === expected_trial[6:0],
          $sformatf("trial code %0d at the stop, expected %0d", trial, expected_trial));
    check("stop_ends", busy === 1'b0 && waited >= limit - 2 && waited <= limit + 2,
          $sformatf("%s after %0d clocks, expected %0d", outputs(), waited, limit));
    check("stop_range_error", range_error === 1'b1 && done === 1'b0, outputs());
    check("stop_trim_in", trim === stored[6:0], outputs());
    clocks(100);
    check("stop_held", busy === 1'b0 && range_error === 1'b1 && trim === stored[6:0], outputs());
  endtask

  // Run a slow 1 MHz search near the fewest edges that a window may count
  task automatic floor_test();
    int stored, steps, waited, length;
    if (!$value$plusargs("trim_in=%d", stored) || !$value$plusargs("steps=%d", steps) ||
        !$value$plusargs("stand_in_hz=%d", stand_in_hz))
      $fatal(1, "logic_tb: the floor test needs +trim_in, +steps and +stand_in_hz");

    use_stand_in();
    power_up(1'b0, stored[6:0]);
    start_search();
    wait_idle(SEARCH_LIMIT, waited);
    length = cycle - start_cycle;
    check("floor_length", length >= steps * STEP_CYCLES && length <= steps * STEP_CYCLES + 2,
          $sformatf("busy for %0d clocks, %0d steps take %0d", length, steps,
                    steps * STEP_CYCLES + 1));
    check("floor_range_error", busy === 1'b0 && range_error === 1'b1 && done === 1'b0 &&
          trim === stored[6:0], outputs());
  endtask

  // Reset with the crystal stopped, at power-up and during a search
  task automatic reset_test();
    int selected;
    logic [6:0] trial;
    if (!$value$plusargs("range=%d", selected) || !$value$plusargs("stand_in_hz=%d", stand_in_hz))
      $fatal(1, "logic_tb: the reset test needs +range and +stand_in_hz");

    use_stand_in();
    range = selected[0];

    // Assert reset with the crystal stopped
    #5 store(7'd5);
    #5 rst_n = 1'b0;
    #5 count_unknown("reset with the clock stopped");
    check("reset_stopped_follows", trim === 7'd5, outputs());
    store(7'd99);
    #1 check("reset_stopped_follows_change", trim === 7'd99, outputs());
    check("reset_stopped_idle", busy === 1'b0 && done === 1'b0 && range_error === 1'b0,
          outputs());

    // Start the crystal, then release
    clock_running = 1'b1;
    clocks(4);
    check("reset_clocked_follows", trim === 7'd99, outputs());
    @(negedge clk) rst_n = 1'b1;
    clocks(4);
    count_unknown("release");
    check("release_trim_in", trim === 7'd99 && busy === 1'b0 && done === 1'b0 &&
          range_error === 1'b0, outputs());
    @(negedge clk) store(7'd12);
    #1 check("idle_follows_change", trim === 7'd12, outputs());
    clocks(4);
    check("idle_holds", trim === 7'd12 && busy === 1'b0, outputs());

    // Stop the crystal in the middle of a search
    start_search();
    go_to_step(2, 1);
    trial = trim;
    @(negedge clk) clock_running = 1'b0;
    #500 store(7'd17);
    #1 check("search_stopped_trial", trim === trial && busy === 1'b1,
             $sformatf("%s, trial code %0d", outputs(), trial));
    #10 rst_n = 1'b0;
    #1 count_unknown("reset in a search with the clock stopped");
    check("reset_search_stopped", trim === 7'd17,
          $sformatf("%s, trial code %0d", outputs(), trial));
    check("reset_search_idle", busy === 1'b0 && done === 1'b0 && range_error === 1'b0, outputs());
    #1000 store(7'd18);
    #1 check("reset_search_follows_change", trim === 7'd18, outputs());

    // Release with the crystal still stopped, then restart it
    #1000 rst_n = 1'b1;
    #1000 clock_running = 1'b1;
    clocks(4);
    count_unknown("release and restart");
    check("restart_trim_in", trim === 7'd18 && busy === 1'b0, outputs());
    @(negedge clk) store(7'd44);
    clocks(4);
    check("restart_follows_change", trim === 7'd44 && busy === 1'b0, outputs());

    // Start and cancel a search after the reset
    start_search();
    clocks(2);
    check("start_after_reset", trim === 7'd64 && busy === 1'b1, outputs());
    pulse_cancel();
    clocks(CANCEL_LIMIT);
    check("cancel_after_reset", trim === 7'd44 && busy === 1'b0, outputs());
  endtask

  // Start while busy, with cancel high and after a result
  task automatic control_test();
    int stored, final_code, waited, length, first_start;
    logic [6:0] trial;
    if (!$value$plusargs("trim_in=%d", stored) || !$value$plusargs("final_code=%d", final_code))
      $fatal(1, "logic_tb: the control test needs +trim_in and +final_code");

    // Start while busy does nothing
    power_up(1'b0, stored[6:0]);
    start_search();
    wait_until(3 * STEP_CYCLES + 100);
    trial = trim;
    first_start = start_cycle;
    start_search();
    start_cycle = first_start;
    clocks(3);
    check("start_busy_ignored", trim === trial && busy === 1'b1,
          $sformatf("%s, trial code %0d", outputs(), trial));
    wait_idle(SEARCH_LIMIT, waited);
    length = cycle - start_cycle;
    check("start_busy_keeps_schedule", length >= 7 * STEP_CYCLES && length <= 7 * STEP_CYCLES + 2,
          $sformatf("busy for %0d clocks", length));
    check("start_busy_result", code === final_code[6:0] && done === 1'b1 && trim === stored[6:0],
          $sformatf("%s, expected code %0d", outputs(), final_code));

    // Store the result as the SoC does
    store(code);
    #1 check("result_on_trim", trim === final_code[6:0], outputs());

    // Start with cancel held is ignored, and so is cancel falling under a held start
    @(negedge clk) cancel = 1'b1;
    @(negedge clk) start = 1'b1;
    clocks(3);
    check("start_with_cancel_held", busy === 1'b0 && done === 1'b1 &&
          code === final_code[6:0] && trim === final_code[6:0], outputs());
    @(negedge clk) cancel = 1'b0;
    clocks(3);
    check("start_held_past_cancel", busy === 1'b0 && done === 1'b1 && trim === final_code[6:0],
          outputs());
    @(negedge clk) start = 1'b0;

    // Start and cancel rising together is ignored
    @(negedge clk) begin
      start = 1'b1;
      cancel = 1'b1;
    end
    clocks(3);
    check("start_with_cancel_together", busy === 1'b0 && done === 1'b1 &&
          trim === final_code[6:0], outputs());
    @(negedge clk) begin
      start = 1'b0;
      cancel = 1'b0;
    end

    // Start clears done, and cancel gives back the stored code
    start_search();
    clocks(2);
    check("start_clears_done", done === 1'b0 && busy === 1'b1 && trim === 7'd64, outputs());
    wait_until(STEP_CYCLES + 100);
    pulse_cancel();
    clocks(CANCEL_LIMIT);
    check("cancel_gives_stored_code", trim === final_code[6:0] && busy === 1'b0 && done === 1'b0 &&
          range_error === 1'b0, outputs());
  endtask

  initial begin : run
    string test;
    if (!$value$plusargs("test=%s", test)) $fatal(1, "logic_tb: no +test given");
    $display("test %s", test);
    if (test == "search") search_test();
    else if (test == "cancel") cancel_test();
    else if (test == "range") range_test();
    else if (test == "stop") stop_test();
    else if (test == "floor") floor_test();
    else if (test == "reset") reset_test();
    else if (test == "control") control_test();
    else $fatal(1, "logic_tb: unknown test '%s'", test);
    $display("summary checks %0d failures %0d unknown_outputs %0d", checks, failures,
             unknown_outputs);
    $finish;
  end

  // Stop a run that outlasts every test it could hold
  initial begin
    #1s;
    $fatal(1, "logic_tb: simulated time limit reached");
  end

endmodule
