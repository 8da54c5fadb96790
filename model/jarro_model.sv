// JARRO real-number model

`timescale 1ns / 1ps

module jarro_model #(
  parameter string PARAM_FILE = "",
  parameter real VDD_ON = 1.5
) (
  input  real        VDD,
  input  real        VSS,
  input  logic [6:0] TRIM,
  output logic       CLK
);

  // Block parameters, SI units
  real c_ramp [1:2];
  real cs_at [0:2];
  real vth_at [0:2];
  real i_fixed;
  real i_bit [0:6];
  real td_a;
  real td_b;
  logic loaded = 1'b0;

  // Oscillator state
  int  side;
  real ramp;
  real slope;
  real last_update;
  real sum_voltage;

  wire powered = (VDD - VSS) >= VDD_ON;

  initial CLK = 1'b0;

  // Charging current of a code: fixed units plus each trim bit
  function automatic real charge_current(input logic [6:0] code);
    real current;
    current = i_fixed;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (code[bit_index]) current += i_bit[bit_index];
    return current;
  endfunction

  // Piecewise linear between the measured codes 0, 64 and 127
  function automatic real between(input real at_0, input real at_64, input real at_127,
                                  input int code);
    if (code <= 64) return at_0 + (at_64 - at_0) * code / 64.0;
    return at_64 + (at_127 - at_64) * (code - 64) / 63.0;
  endfunction

  function automatic real sum_cap(input int code);
    return between(cs_at[0], cs_at[1], cs_at[2], code);
  endfunction

  function automatic real threshold(input int code);
    return between(vth_at[0], vth_at[1], vth_at[2], code);
  endfunction

  // Crossing to phase change: comparator, latch, drivers and switches
  function automatic real delay(input real ramp_slope);
    return td_a + td_b / $sqrt(ramp_slope);
  endfunction

  // Slope of the charging ramp: SUM moves with it
  function automatic real ramp_slope(input int code, input int charging);
    return charge_current(code) / (c_ramp[charging] + sum_cap(code));
  endfunction

  // Steady-state half period of one side, s
  function automatic real half_period_at(input int code, input int charging);
    real slope_now, slope_other, start;
    int other;
    other = 3 - charging;
    slope_now = ramp_slope(code, charging);
    slope_other = ramp_slope(code, other);
    start = sum_cap(code) * (threshold(code) + slope_other * delay(slope_other))
            / (c_ramp[charging] + sum_cap(code));
    return (threshold(code) - start) / slope_now + delay(slope_now);
  endfunction

  // Steady-state period at a fixed code, s
  function automatic real period_at(input int code);
    return half_period_at(code, 1) + half_period_at(code, 2);
  endfunction

  // Parameter file keys
  localparam int PARAMETER_COUNT = 18;

  function automatic string parameter_name(input int index);
    case (index)
      0: return "c1";
      1: return "c2";
      2: return "cs_0";
      3: return "cs_64";
      4: return "cs_127";
      5: return "vth_0";
      6: return "vth_64";
      7: return "vth_127";
      8: return "i_fixed";
      16: return "td_a";
      17: return "td_b";
      default: return $sformatf("i_bit%0d", index - 9);
    endcase
  endfunction

  function automatic int parameter_index(input string name);
    for (int index = 0; index < PARAMETER_COUNT; index++)
      if (parameter_name(index) == name) return index;
    return -1;
  endfunction

  // Read the parameter file
  task automatic load(input string path);
    int fd, fields, line_number, index;
    string line, key;
    real value;
    bit [17:0] seen;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "jarro_model: cannot open parameter file '%s'", path);
    seen = '0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      key = "";
      fields = $sscanf(line, "%s %g", key, value);
      if (key == "" || key.substr(0, 0) == "#") continue;
      if (fields != 2)
        $fatal(1, "jarro_model: %s:%0d: expected 'name value', read '%s'", path, line_number, line);
      index = parameter_index(key);
      if (index < 0)
        $fatal(1, "jarro_model: %s:%0d: unknown parameter '%s'", path, line_number, key);
      if (seen[index])
        $fatal(1, "jarro_model: %s:%0d: parameter '%s' given twice", path, line_number, key);
      seen[index] = 1'b1;
      case (index)
        0: c_ramp[1] = value;
        1: c_ramp[2] = value;
        2, 3, 4: cs_at[index - 2] = value;
        5, 6, 7: vth_at[index - 5] = value;
        8: i_fixed = value;
        16: td_a = value;
        17: td_b = value;
        default: i_bit[index - 9] = value;
      endcase
    end
    $fclose(fd);

    // Check that every parameter is there and physical
    for (index = 0; index < PARAMETER_COUNT; index++)
      if (!seen[index])
        $fatal(1, "jarro_model: %s: parameter '%s' missing", path, parameter_name(index));
    if (c_ramp[1] <= 0 || c_ramp[2] <= 0 || cs_at[0] < 0 || cs_at[1] < 0 || cs_at[2] < 0)
      $fatal(1, "jarro_model: %s: capacitances must be positive", path);
    if (vth_at[0] <= 0 || vth_at[1] <= 0 || vth_at[2] <= 0)
      $fatal(1, "jarro_model: %s: thresholds must be positive", path);
    if (i_fixed <= 0)
      $fatal(1, "jarro_model: %s: i_fixed must be positive", path);
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (i_bit[bit_index] <= 0)
        $fatal(1, "jarro_model: %s: i_bit%0d must be positive", path, bit_index);
    if (delay(ramp_slope(0, 1)) <= 0 || delay(ramp_slope(127, 1)) <= 0)
      $fatal(1, "jarro_model: %s: td_a and td_b give a delay of zero or less", path);
    loaded = 1'b1;
  endtask

  initial begin : read_parameters
    string path;
    if (PARAM_FILE != "") path = PARAM_FILE;
    else if (!$value$plusargs("jarro_params=%s", path)) path = "jarro_params.txt";
    load(path);
  end

  // Integrate the ramp up to now
  task automatic advance();
    real now;
    now = $realtime * 1.0e-9;
    ramp += slope * (now - last_update);
    last_update = now;
  endtask

  // Wait for a time, a code change or a supply change, whichever comes first
  task automatic hold_for(input real seconds);
    begin : timer
      fork
        begin
          if (seconds > 0) #(seconds * 1.0e9);
          disable timer;
        end
        begin
          @(TRIM or powered);
          disable timer;
        end
      join
    end
  endtask

  // Take a new code: an unknown code leaves the clock unknown and holds the ramp
  task automatic follow_code();
    advance();
    if ($isunknown(TRIM)) begin
      CLK = 1'bx;
      wait (!$isunknown(TRIM) || !powered);
      last_update = $realtime * 1.0e-9;
      CLK = (side == 2);
    end
    slope = ramp_slope(TRIM, side);
  endtask

  // Relaxation loop, one half period each pass
  task automatic oscillate();
    real phase_change;
    side = 1;
    ramp = 0.0;
    last_update = $realtime * 1.0e-9;
    CLK = 1'b0;
    follow_code();
    forever begin
      // Charge to the threshold, which moves with the code
      while ((threshold(TRIM) - ramp) / slope > 0.5e-12) begin
        hold_for((threshold(TRIM) - ramp) / slope);
        if (!powered) return;
        follow_code();
      end

      // Keep charging through the delay
      phase_change = $realtime * 1.0e-9 + delay(slope);
      while (phase_change - $realtime * 1.0e-9 > 0.5e-12) begin
        hold_for(phase_change - $realtime * 1.0e-9);
        if (!powered) return;
        follow_code();
      end

      // Swap sides: SUM shares its charge into the fresh capacitor
      advance();
      sum_voltage = ramp;
      side = 3 - side;
      ramp = sum_cap(TRIM) * sum_voltage / (c_ramp[side] + sum_cap(TRIM));
      CLK = (side == 2);
      slope = ramp_slope(TRIM, side);
    end
  endtask

  // Run while the supply is up, stopped and reset below it
  always begin
    wait (loaded && powered);
    oscillate();
    CLK = 1'b0;
    wait (!powered);
  end

endmodule
