// Model half period with a code change mid-ramp

`timescale 1ns / 1ps

module code_change_tb;
  real vdd = 0.0;
  logic [6:0] code = 7'd0;
  wire clock;
  realtime rise;

  jarro_model dut (.VDD(vdd), .VSS(0.0), .TRIM(code), .RANGE(1'b0), .CLK(clock));

  initial begin
    #10 vdd = 1.8;

    // Move from code 0 to code 64 100 ns into the second half
    @(posedge clock);
    rise = $realtime;
    #100 code = 7'd64;
    @(negedge clock);
    $display("half_ns = %.4f", $realtime - rise);
    $finish;
  end
endmodule
