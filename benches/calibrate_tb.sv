// Calibration testbench: model and logic

`timescale 1ns / 1ps

module calibrate_tb;

  localparam real HALF_PERIOD_NS = 19.231;
  localparam int STEP_CYCLES = 260 + 26624 + 1;
  localparam int SEARCH_LIMIT = 9 * STEP_CYCLES;
  localparam int SKIPPED_PERIODS = 4;
  localparam int MEASURED_PERIODS = 16;
  // Longest wait for the measured periods: 20 periods of 0.1 MHz
  localparam int MEASURE_LIMIT = 5200;
  localparam logic [6:0] STORED_CODE = 7'd64;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  wire [6:0] trim;
  wire busy, done, range_error, osc;
  real supply = 1.8;
  real ground = 0.0;

  int edges = 0;
  real first_edge_ns;
  real last_edge_ns;

  jarro_model oscillator (.VDD(supply), .VSS(ground), .TRIM(trim), .RANGE(1'b0), .CLK(osc));

  jarro_cal calibration (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cancel(1'b0),
      .osc(osc),
      .trim_in(STORED_CODE),
      .load(1'b0),
      .trim(trim),
      .busy(busy),
      .done(done),
      .range_error(range_error)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  // Time the oscillator's rising edges once the search is over
  always @(posedge osc)
    if (edges >= 0) begin
      if (edges == SKIPPED_PERIODS) first_edge_ns = $realtime;
      if (edges == SKIPPED_PERIODS + MEASURED_PERIODS) last_edge_ns = $realtime;
      edges++;
    end

  function automatic real frequency_mhz(input int code);
    return 1.0e-6 / oscillator.period_at(code);
  endfunction

  initial begin : run
    int waited;
    int code;
    int neighbour;
    real freq_mhz;
    real error_pct;
    real step_pct;

    edges = -1;

    // Release reset and start one search
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    $display("calibrate: search started from code %0d", STORED_CODE);

    // Wait for the search to end, bounded by a clock count
    waited = 0;
    while (busy !== 1'b0 && waited < SEARCH_LIMIT) begin
      @(posedge clk);
      waited++;
    end
    $display("calibrate: busy fell after %0d clocks", waited);

    // Measure whole periods at the final code
    edges = 0;
    waited = 0;
    while (edges <= SKIPPED_PERIODS + MEASURED_PERIODS && waited < MEASURE_LIMIT) begin
      @(posedge clk);
      waited++;
    end
    if (edges <= SKIPPED_PERIODS + MEASURED_PERIODS)
      $fatal(1, "calibrate: %0d oscillator edges in %0d clocks, too few to measure", edges, waited);

    code = trim;
    freq_mhz = 1.0e3 * MEASURED_PERIODS / (last_edge_ns - first_edge_ns);
    error_pct = 100.0 * (freq_mhz > 1.0 ? freq_mhz - 1.0 : 1.0 - freq_mhz) / 1.0;
    neighbour = code == 127 ? 126 : code + 1;
    step_pct = 100.0 * (frequency_mhz(neighbour) > frequency_mhz(code) ?
                        frequency_mhz(neighbour) - frequency_mhz(code) :
                        frequency_mhz(code) - frequency_mhz(neighbour)) / frequency_mhz(code);

    $display("freq_mhz = %.6f", freq_mhz);
    $display("error_pct = %.4f", error_pct);
    $display("final_code = %0d", code);
    $display("step_pct = %.4f", step_pct);
    $display("done = %0d", done === 1'b1);
    $display("range_error = %0d", range_error === 1'b1);

    if (done !== 1'b1 || range_error !== 1'b0)
      $fatal(1, "calibrate: the search did not end on a bracketed code (done %b, range_error %b)",
             done, range_error);
    $finish;
  end

endmodule
