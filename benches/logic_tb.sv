// Calibration logic testbench

`timescale 1ns / 1ps

module logic_tb;

  localparam real HALF_PERIOD_NS = 19.231;
  localparam int SETTLE_CYCLES = 260;
  localparam int WINDOW_CYCLES = 26624;
  localparam int STEP_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES + 1;
  localparam int SEARCH_LIMIT = 9 * STEP_CYCLES;
  localparam int CANCEL_LIMIT = 3;

  logic clk = 1'b0;
  bit clock_running = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic cancel = 1'b0;
  logic load = 1'b0;
  logic [6:0] trim_in = 7'd0;
  wire [6:0] trim;
  wire busy, done, range_error, osc;
  real supply = 1.8;
  real ground = 0.0;

  int cycle = 0;
  int start_cycle = 0;
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  wire model_clk;
  bit stand_in_on = 1'b0;
  real stand_in_mhz = 0.0;
  logic stand_in = 1'b0;

  jarro_model oscillator (.VDD(supply), .VSS(ground), .TRIM(trim), .RANGE(1'b0), .CLK(model_clk));

  // Light stand-in oscillator, its frequency in proportion to 24 + code. The cancel test runs it
  // in place of the model, which costs about 0.3 s of CPU per simulated millisecond.
  always begin
    wait (stand_in_on && !$isunknown(trim));
    #(500.0 * 88.0 / (stand_in_mhz * (24 + trim)));
    stand_in = ~stand_in;
  end

  assign osc = stand_in_on ? stand_in : model_clk;

  jarro_cal calibration (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cancel(cancel),
      .osc(osc),
      .trim_in(trim_in),
      .load(load),
      .trim(trim),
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
    unknown = $isunknown(trim) + $isunknown(busy) + $isunknown(done) + $isunknown(range_error);
    $display("outputs after %s: trim %b busy %b done %b range_error %b", moment, trim, busy, done,
             range_error);
    unknown_outputs += unknown;
  endtask

  function automatic string outputs();
    return $sformatf("trim %0d busy %b done %b range_error %b", trim, busy, done, range_error);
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

  // Bring the logic up with a stored code
  task automatic power_up(input logic [6:0] stored);
    trim_in = stored;
    #1 rst_n = 1'b0;
    clock_running = 1'b1;
    clocks(4);
    @(negedge clk) rst_n = 1'b1;
    clocks(4);
    @(negedge clk);
  endtask

  task automatic start_search();
    @(negedge clk) start = 1'b1;
    @(posedge clk) #1 start_cycle = cycle;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_load(input logic [6:0] code);
    @(negedge clk) begin
      trim_in = code;
      load = 1'b1;
    end
    @(negedge clk) load = 1'b0;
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

  // One whole search against the expected answer
  task automatic search_test();
    int stored, final_code, expect_done, expect_range_error, steps, waited, length;
    if (!$value$plusargs("trim_in=%d", stored) || !$value$plusargs("final_code=%d", final_code) ||
        !$value$plusargs("done=%d", expect_done) ||
        !$value$plusargs("range_error=%d", expect_range_error) ||
        !$value$plusargs("steps=%d", steps))
      $fatal(1, "logic_tb: the search test needs +trim_in, +final_code, +done, +range_error, +steps");

    power_up(stored[6:0]);
    start_search();
    wait_idle(SEARCH_LIMIT, waited);
    length = cycle - start_cycle;
    check("search_ends", busy === 1'b0, $sformatf("busy after %0d clocks", waited));
    check("search_length", length >= steps * STEP_CYCLES && length <= steps * STEP_CYCLES + 2,
          $sformatf("busy for %0d clocks, %0d steps take %0d", length, steps, steps * STEP_CYCLES + 1));
    check(expect_range_error ? "restored_code" : "final_code", trim === final_code[6:0],
          $sformatf("trim %0d, expected %0d", trim, final_code));
    check("done", done === expect_done[0], $sformatf("done %b, expected %0d", done, expect_done));
    check("range_error", range_error === expect_range_error[0],
          $sformatf("range_error %b, expected %0d", range_error, expect_range_error));

    // Hold the code once idle
    clocks(2 * STEP_CYCLES / 10);
    check("code_held", trim === final_code[6:0] && busy === 1'b0, outputs());
  endtask

  // Cancel in the settle and in the window of every step
  task automatic cancel_test();
    int stored, steps, waited;
    logic [6:0] trial, expected_trial;
    string name;
    if (!$value$plusargs("trim_in=%d", stored) || !$value$plusargs("steps=%d", steps) ||
        !$value$plusargs("stand_in_mhz=%f", stand_in_mhz))
      $fatal(1, "logic_tb: the cancel test needs +trim_in, +steps and +stand_in_mhz");

    // Switch the model off. A stopped oscillator keeps every bit, a fast one rejects every bit.
    supply = 0.0;
    stand_in_on = stand_in_mhz > 0.0;
    $display("oscillator: stand-in at %.2f MHz at code 64", stand_in_mhz);

    power_up(stored[6:0]);
    for (int step = 0; step < steps; step++)
      for (int phase = 0; phase < 2; phase++) begin
        name = $sformatf("cancel_step%0d_%s", step, phase == 0 ? "settle" : "window");
        start_search();
        wait_until(step * STEP_CYCLES + (phase == 0 ? SETTLE_CYCLES / 2 :
                                                      SETTLE_CYCLES + WINDOW_CYCLES / 2));
        if (busy !== 1'b1) begin
          check(name, 1'b0, $sformatf("search ended ahead of the cancel, %s", outputs()));
          continue;
        end

        // Note the trial code: every bit kept with the oscillator stopped, every bit rejected
        // with the fast stand-in
        trial = trim;
        expected_trial = stand_in_on ? 7'(64 >> step) : 7'(128 - (64 >> step));

        // Cancel and watch busy fall
        @(negedge clk) cancel = 1'b1;
        wait_idle(CANCEL_LIMIT, waited);
        @(negedge clk) cancel = 1'b0;
        check(name, trial === expected_trial && busy === 1'b0 && trim === stored[6:0] &&
              done === 1'b0 && range_error === 1'b0,
              $sformatf("trial code %0d, expected %0d, then %s after %0d clocks, saved code %0d",
                        trial, expected_trial, outputs(), waited, stored));

        // Stay idle on the saved code
        clocks(SETTLE_CYCLES + 10);
        check({name, "_held"}, busy === 1'b0 && trim === stored[6:0], outputs());
      end
  endtask

  // Reset with the crystal stopped, at power-up and during a search
  task automatic reset_test();
    logic [6:0] trial;

    // Assert reset with the crystal stopped
    #5 trim_in = 7'd5;
    #5 rst_n = 1'b0;
    #5 count_unknown("reset with the clock stopped");
    check("reset_stopped_follows", trim === 7'd5, outputs());
    trim_in = 7'd99;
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
    check("release_takes_trim_in", trim === 7'd99, outputs());
    @(negedge clk) trim_in = 7'd12;
    clocks(4);
    check("release_holds_code", trim === 7'd99 && busy === 1'b0 && done === 1'b0 &&
          range_error === 1'b0, outputs());

    // Stop the crystal in the middle of a search
    start_search();
    wait_until(2 * STEP_CYCLES + SETTLE_CYCLES + 1000);
    trial = trim;
    @(negedge clk) clock_running = 1'b0;
    #500 trim_in = 7'd17;
    #10 rst_n = 1'b0;
    #1 count_unknown("reset in a search with the clock stopped");
    check("reset_search_stopped", trim === 7'd17,
          $sformatf("%s, trial code %0d", outputs(), trial));
    check("reset_search_idle", busy === 1'b0 && done === 1'b0 && range_error === 1'b0, outputs());
    #1000 trim_in = 7'd18;
    #1 check("reset_search_follows_change", trim === 7'd18, outputs());

    // Release with the crystal still stopped, then restart it
    #1000 rst_n = 1'b1;
    #1000 clock_running = 1'b1;
    clocks(4);
    count_unknown("release and restart");
    check("restart_takes_trim_in", trim === 7'd18, outputs());
    @(negedge clk) trim_in = 7'd44;
    clocks(4);
    check("restart_holds_code", trim === 7'd18 && busy === 1'b0, outputs());

    // Start and cancel a search after the reset
    start_search();
    clocks(2);
    check("start_after_reset", trim === 7'd64 && busy === 1'b1, outputs());
    pulse_cancel();
    clocks(CANCEL_LIMIT);
    check("cancel_after_reset", trim === 7'd18 && busy === 1'b0, outputs());
  endtask

  // Load and start while idle and while busy
  task automatic control_test();
    int stored, final_code, waited, length, first_start;
    logic [6:0] trial;
    if (!$value$plusargs("trim_in=%d", stored) || !$value$plusargs("final_code=%d", final_code))
      $fatal(1, "logic_tb: the control test needs +trim_in and +final_code");

    // Load while idle
    power_up(stored[6:0]);
    pulse_load(7'd33);
    clocks(1);
    check("load_idle", trim === 7'd33, outputs());

    // Load while busy does nothing
    start_search();
    wait_until(STEP_CYCLES + SETTLE_CYCLES + 100);
    trial = trim;
    pulse_load(7'd77);
    clocks(3);
    check("load_busy_ignored", trim === trial && busy === 1'b1,
          $sformatf("%s, trial code %0d", outputs(), trial));

    // Start while busy does nothing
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
    check("start_busy_final_code", trim === final_code[6:0] && done === 1'b1,
          $sformatf("%s, expected %0d", outputs(), final_code));

    // Start clears done, and a load while busy leaves the saved code alone
    start_search();
    clocks(2);
    check("start_clears_done", done === 1'b0 && busy === 1'b1, outputs());
    wait_until(SETTLE_CYCLES + 100);
    pulse_load(7'd77);
    wait_until(STEP_CYCLES + 100);
    pulse_cancel();
    clocks(CANCEL_LIMIT);
    check("load_busy_keeps_saved_code", trim === final_code[6:0] && busy === 1'b0,
          $sformatf("%s, saved code %0d", outputs(), final_code));
  endtask

  initial begin : run
    string test;
    if (!$value$plusargs("test=%s", test)) $fatal(1, "logic_tb: no +test given");
    if (test == "search") search_test();
    else if (test == "cancel") cancel_test();
    else if (test == "reset") reset_test();
    else if (test == "control") control_test();
    else $fatal(1, "logic_tb: unknown test '%s'", test);
    $display("summary checks %0d failures %0d unknown_outputs %0d", checks, failures,
             unknown_outputs);
    $finish;
  end

  // Stop a run that outlasts every search it could hold
  initial begin
    #100ms;
    $fatal(1, "logic_tb: simulated time limit reached");
  end

endmodule
