// JARRO model period at a fixed code

`timescale 1ns / 1ps

module model_tb;
  real vdd = 0.0;
  logic [6:0] code;
  logic range_select = 1'b0;
  wire clock;
  int code_value, range_value, edges;
  realtime first_edge, last_edge;

  jarro_model dut (.VDD(vdd), .VSS(0.0), .TRIM(code), .RANGE(range_select), .CLK(clock));

  // Count rising edges after the first two periods
  always @(posedge clock) begin
    edges++;
    if (edges == 3) first_edge = $realtime;
    if (edges == 11) last_edge = $realtime;
  end

  initial begin
    if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 127)
      $fatal(1, "model_tb: give +code=N with N from 0 to 127");
    code = code_value[6:0];
    if ($value$plusargs("range=%d", range_value)) begin
      if (range_value != 0 && range_value != 1) $fatal(1, "model_tb: +range must be 0 or 1");
      range_select = range_value[0];
    end
    #10 vdd = 1.8;

    // Wait for ten periods, bounded by the slowest plausible oscillator
    fork : wait_periods
      begin wait (edges >= 11); disable wait_periods; end
      begin #30e6; disable wait_periods; end
    join
    if (edges < 11) $fatal(1, "model_tb: fewer than 11 clock edges in 30 ms at code %0d", code_value);

    $display("code = %0d", code_value);
    $display("range = %0d", range_select);
    $display("period_ns = %.6f", (last_edge - first_edge) / 8.0);
    $display("equation_ns = %.6f", dut.period_at(code_value) * 1.0e9);
    $finish;
  end
endmodule
