// Calibration testbench: model and logic

`timescale 1ns / 1ps

module calibrate_tb;

  localparam real HALF_PERIOD_NS = 19.231;
  localparam real CLOCK_HZ = 26.0e6;
  localparam logic [6:0] STORED_CODE = 7'd64;
  localparam int START_LIMIT = 16;
  localparam int SKIPPED_PERIODS = 4;
  localparam int MEASURED_PERIODS = 16;

  // Bound a search by eight steps of settle and window, in clocks. The 32 kHz window is cut
  // short by the logic's 10 ms timeout.
  localparam int SEARCH_LIMIT_1M = 8 * (260 + 26624 + 64);
  localparam int SEARCH_LIMIT_32K = 8 * (7800 + 260000 + 64);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic range_select = 1'b0;
  logic [6:0] trim_in = STORED_CODE;
  wire [6:0] trim;
  wire [6:0] code;
  wire busy, done, range_error, osc;
  real supply = 1.8;
  real ground = 0.0;

  int edges = -1;
  real first_edge_ns;
  real last_edge_ns;

  jarro_model oscillator (.VDD(supply), .VSS(ground), .TRIM(trim), .RANGE(range_select), .CLK(osc));

  jarro_cal calibration (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cancel(1'b0),
      .range(range_select),
      .osc(osc),
      .trim_in(trim_in),
      .trim(trim),
      .code(code),
      .busy(busy),
      .done(done),
      .range_error(range_error)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  // Time the oscillator's rising edges once the code is stored
  always @(posedge osc)
    if (edges >= 0) begin
      if (edges == SKIPPED_PERIODS) first_edge_ns = $realtime;
      if (edges == SKIPPED_PERIODS + MEASURED_PERIODS) last_edge_ns = $realtime;
      edges++;
    end

  function automatic real frequency_hz(input int trial);
    return 1.0 / oscillator.period_in(range_select, trial);
  endfunction

  initial begin : run
    string range_text;
    real target_hz;
    real unit_hz;
    string unit_name;
    int search_limit;
    int measure_limit;
    int waited;
    int final_code;
    int neighbour;
    real frequency;
    real error_pct;
    real step_pct;

    // Select the range
    if ($value$plusargs("range=%s", range_text) && range_text != "0") begin
      if (range_text != "1") $fatal(1, "calibrate: +range must be 0 or 1, read '%s'", range_text);
      range_select = 1'b1;
    end
    target_hz = range_select ? 32768.0 : 1.0e6;
    unit_hz = range_select ? 1.0e3 : 1.0e6;
    unit_name = range_select ? "khz" : "mhz";
    search_limit = range_select ? SEARCH_LIMIT_32K : SEARCH_LIMIT_1M;

    // Bound the measurement by its periods at a tenth of the target
    measure_limit = int'((SKIPPED_PERIODS + MEASURED_PERIODS + 1) * 10.0 / target_hz * CLOCK_HZ);

    // Release reset with the stored code on trim_in
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // Start one search
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    $display("calibrate: range %0d, search started from code %0d", range_select, STORED_CODE);
    waited = 0;
    while (busy !== 1'b1 && waited < START_LIMIT) begin
      @(posedge clk);
      waited++;
    end
    if (busy !== 1'b1) $fatal(1, "calibrate: busy did not rise within %0d clocks of start", START_LIMIT);

    // Wait for the search to end
    waited = 0;
    while (busy !== 1'b0 && waited < search_limit) begin
      @(posedge clk);
      waited++;
    end
    if (busy !== 1'b0) $fatal(1, "calibrate: busy still high after %0d clocks", waited);
    $display("calibrate: busy fell after %0d clocks (%.3f ms), done %b, range_error %b", waited,
             1.0e3 * waited / CLOCK_HZ, done, range_error);

    // Store the result and put it on trim_in, as the SoC does
    @(negedge clk);
    if (done === 1'b1) trim_in = code;
    @(negedge clk);
    final_code = trim;
    if ($isunknown(trim)) $fatal(1, "calibrate: TRIM is unknown after the search");

    // Measure whole periods at the code on TRIM
    edges = 0;
    waited = 0;
    while (edges <= SKIPPED_PERIODS + MEASURED_PERIODS && waited < measure_limit) begin
      @(posedge clk);
      waited++;
    end
    if (edges <= SKIPPED_PERIODS + MEASURED_PERIODS)
      $fatal(1, "calibrate: %0d oscillator edges in %0d clocks, too few to measure", edges, waited);

    // Compare with the target and the neighbouring code
    frequency = 1.0e9 * MEASURED_PERIODS / (last_edge_ns - first_edge_ns);
    error_pct = 100.0 * (frequency > target_hz ? frequency - target_hz : target_hz - frequency)
                / target_hz;
    neighbour = final_code == 127 ? 126 : final_code + 1;
    step_pct = 100.0 * (frequency_hz(neighbour) > frequency_hz(final_code) ?
                        frequency_hz(neighbour) - frequency_hz(final_code) :
                        frequency_hz(final_code) - frequency_hz(neighbour))
               / frequency_hz(final_code);

    $display("freq_%s = %.6f", unit_name, frequency / unit_hz);
    $display("error_pct = %.4f", error_pct);
    $display("final_code = %0d", final_code);
    $display("step_pct = %.4f", step_pct);
    $display("done = %0d", done === 1'b1);
    $display("range_error = %0d", range_error === 1'b1);

    if (done !== 1'b1 || range_error !== 1'b0)
      $fatal(1, "calibrate: the search did not end on a bracketed code (done %b, range_error %b)",
             done, range_error);
    if (trim !== code)
      $fatal(1, "calibrate: TRIM shows %0d with code %0d on trim_in", trim, code);
    $finish;
  end

endmodule
