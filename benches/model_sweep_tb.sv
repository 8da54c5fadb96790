// JARRO model frequency at every code

`timescale 1ns / 1ps

module model_sweep_tb;
  logic [6:0] code = '0;
  wire clock;

  jarro_model dut (.VDD(0.0), .VSS(0.0), .TRIM(code), .RANGE(1'b0), .CLK(clock));

  // Print the steady-state frequency of each code in each range once the parameters are read
  initial begin
    wait (dut.loaded);
    for (int value = 0; value < 128; value++)
      $display("f_mhz_%0d = %.6f", value, 1.0e-6 / dut.period_in(0, value));
    for (int value = 0; value < 128; value++)
      $display("f_khz_32k_%0d = %.6f", value, 1.0e-3 / dut.period_in(1, value));
    $finish;
  end
endmodule
