// Model half period with a range change mid-ramp

`timescale 1ns / 1ps

module range_change_tb;
  real vdd = 0.0;
  logic range_select = 1'b0;
  wire clock;
  realtime rise;

  jarro_model dut (.VDD(vdd), .VSS(0.0), .TRIM(7'd64), .RANGE(range_select), .CLK(clock));

  initial begin
    #10 vdd = 1.8;

    // Move to the 32 kHz set 100 ns into the second half
    @(posedge clock);
    rise = $realtime;
    #100 range_select = 1'b1;
    @(negedge clock);
    $display("half_ns = %.4f", $realtime - rise);
    $finish;
  end
endmodule
