// JARRO real-number model

`timescale 1ns / 1ps

module jarro_model #(
  parameter string PARAM_FILE = "",
  parameter real VDD_ON = 1.5
) (
  input  real        VDD,
  input  real        VSS,
  input  logic [6:0] TRIM,
  input  logic       RANGE,
  output logic       CLK
);

  // Block parameters of each range (0: 1 MHz, 1: 32 kHz), SI units
  real c_ramp [0:1][1:2];
  real cs_at [0:1][0:2];
  real vth_at [0:1][0:2];
  real i_fixed [0:1];
  real i_bit [0:1][0:6];
  real td_a [0:1];
  real td_b [0:1];
  logic loaded = 1'b0;

  // Oscillator state
  int  side;
  int  active;
  real ramp;
  real slope;
  real last_update;
  real sum_voltage;

  wire powered = (VDD - VSS) >= VDD_ON;

  initial CLK = 1'b0;

  // Charging current of a code: fixed units plus each trim bit
  function automatic real charge_current(input int range_index, input logic [6:0] code);
    real current;
    current = i_fixed[range_index];
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (code[bit_index]) current += i_bit[range_index][bit_index];
    return current;
  endfunction

  // Piecewise linear between the measured codes 0, 64 and 127
  function automatic real between(input real at_0, input real at_64, input real at_127,
                                  input int code);
    if (code <= 64) return at_0 + (at_64 - at_0) * code / 64.0;
    return at_64 + (at_127 - at_64) * (code - 64) / 63.0;
  endfunction

  function automatic real sum_cap(input int range_index, input int code);
    return between(cs_at[range_index][0], cs_at[range_index][1], cs_at[range_index][2], code);
  endfunction

  function automatic real threshold(input int range_index, input int code);
    return between(vth_at[range_index][0], vth_at[range_index][1], vth_at[range_index][2], code);
  endfunction

  // Crossing to phase change: comparator, latch, drivers and switches
  function automatic real delay(input int range_index, input real ramp_slope);
    return td_a[range_index] + td_b[range_index] / $sqrt(ramp_slope);
  endfunction

  // Slope of the charging ramp: SUM moves with it
  function automatic real ramp_slope(input int range_index, input int code, input int charging);
    return charge_current(range_index, code) /
           (c_ramp[range_index][charging] + sum_cap(range_index, code));
  endfunction

  // Steady-state half period of one side, s
  function automatic real half_period_in(input int range_index, input int code,
                                         input int charging);
    real slope_now, slope_other, start, shared;
    int other;
    other = 3 - charging;
    slope_now = ramp_slope(range_index, code, charging);
    slope_other = ramp_slope(range_index, code, other);
    shared = sum_cap(range_index, code);
    start = shared * (threshold(range_index, code) + slope_other * delay(range_index, slope_other))
            / (c_ramp[range_index][charging] + shared);
    return (threshold(range_index, code) - start) / slope_now + delay(range_index, slope_now);
  endfunction

  // Steady-state period of a range at a fixed code, s
  function automatic real period_in(input int range_index, input int code);
    return half_period_in(range_index, code, 1) + half_period_in(range_index, code, 2);
  endfunction

  // Steady-state period in the range that RANGE selects, s
  function automatic real period_at(input int code);
    return period_in(RANGE === 1'b1 ? 1 : 0, code);
  endfunction

  // Parameter file keys: one set a range, the 32 kHz keys ending in _32k
  localparam int SET_SIZE = 18;
  localparam int PARAMETER_COUNT = 2 * SET_SIZE;

  function automatic string base_name(input int index);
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

  function automatic string parameter_name(input int index);
    if (index < SET_SIZE) return base_name(index);
    return {base_name(index - SET_SIZE), "_32k"};
  endfunction

  // A plain decimal number with an optional exponent and no unit or trailing text
  function automatic bit plain_number(input string text);
    int position, digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic int parameter_index(input string name);
    for (int index = 0; index < PARAMETER_COUNT; index++)
      if (parameter_name(index) == name) return index;
    return -1;
  endfunction

  // Read the parameter file
  task automatic load(input string path);
    int fd, fields, line_number, index, set, item;
    string line, key, value_text, extra;
    real value;
    bit [PARAMETER_COUNT-1:0] seen;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "jarro_model: cannot open parameter file '%s'", path);
    seen = '0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      key = "";
      value_text = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", key, value_text, extra);
      if (key == "" || key.substr(0, 0) == "#") continue;

      // Refuse a unit suffix or trailing text, which %g would drop without a word
      if (fields != 2 || !plain_number(value_text))
        $fatal(1, "jarro_model: %s:%0d: expected 'name value' with a plain number, read '%s'",
               path, line_number, line);
      void'($sscanf(value_text, "%g", value));
      index = parameter_index(key);
      if (index < 0)
        $fatal(1, "jarro_model: %s:%0d: unknown parameter '%s'", path, line_number, key);
      if (seen[index])
        $fatal(1, "jarro_model: %s:%0d: parameter '%s' given twice", path, line_number, key);
      seen[index] = 1'b1;
      set = index / SET_SIZE;
      item = index % SET_SIZE;
      case (item)
        0: c_ramp[set][1] = value;
        1: c_ramp[set][2] = value;
        2, 3, 4: cs_at[set][item - 2] = value;
        5, 6, 7: vth_at[set][item - 5] = value;
        8: i_fixed[set] = value;
        16: td_a[set] = value;
        17: td_b[set] = value;
        default: i_bit[set][item - 9] = value;
      endcase
    end
    $fclose(fd);

    // Check that every parameter is there and physical
    for (index = 0; index < PARAMETER_COUNT; index++)
      if (!seen[index])
        $fatal(1, "jarro_model: %s: parameter '%s' missing", path, parameter_name(index));
    for (set = 0; set < 2; set++) begin
      string suffix;
      suffix = set == 1 ? "_32k" : "";
      if (c_ramp[set][1] <= 0 || c_ramp[set][2] <= 0 ||
          cs_at[set][0] < 0 || cs_at[set][1] < 0 || cs_at[set][2] < 0)
        $fatal(1, "jarro_model: %s: capacitances%s must be positive", path, suffix);
      if (vth_at[set][0] <= 0 || vth_at[set][1] <= 0 || vth_at[set][2] <= 0)
        $fatal(1, "jarro_model: %s: thresholds%s must be positive", path, suffix);
      if (i_fixed[set] <= 0)
        $fatal(1, "jarro_model: %s: i_fixed%s must be positive", path, suffix);
      for (int bit_index = 0; bit_index < 7; bit_index++)
        if (i_bit[set][bit_index] <= 0)
          $fatal(1, "jarro_model: %s: i_bit%0d%s must be positive", path, bit_index, suffix);
      if (delay(set, ramp_slope(set, 0, 1)) <= 0 || delay(set, ramp_slope(set, 127, 1)) <= 0)
        $fatal(1, "jarro_model: %s: td_a%s and td_b%s give a delay of zero or less", path,
               suffix, suffix);
    end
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
          @(TRIM or RANGE or powered);
          disable timer;
        end
      join
    end
  endtask

  // Take a new code or range: an unknown one leaves the clock unknown and holds the ramp.
  // A range change takes the other set at once, from the ramp's present voltage.
  task automatic follow_code();
    advance();
    if ($isunknown(TRIM) || $isunknown(RANGE)) begin
      CLK = 1'bx;
      wait ((!$isunknown(TRIM) && !$isunknown(RANGE)) || !powered);
      last_update = $realtime * 1.0e-9;
      CLK = (side == 2);
    end
    active = RANGE === 1'b1 ? 1 : 0;
    slope = ramp_slope(active, TRIM, side);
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
      // Charge to the threshold, which moves with the code and the range
      while ((threshold(active, TRIM) - ramp) / slope > 0.5e-12) begin
        hold_for((threshold(active, TRIM) - ramp) / slope);
        if (!powered) return;
        follow_code();
      end

      // Keep charging through the delay
      phase_change = $realtime * 1.0e-9 + delay(active, slope);
      while (phase_change - $realtime * 1.0e-9 > 0.5e-12) begin
        hold_for(phase_change - $realtime * 1.0e-9);
        if (!powered) return;
        follow_code();
      end

      // Swap sides: SUM shares its charge into the fresh capacitor
      advance();
      sum_voltage = ramp;
      side = 3 - side;
      ramp = sum_cap(active, TRIM) * sum_voltage / (c_ramp[active][side] + sum_cap(active, TRIM));
      CLK = (side == 2);
      slope = ramp_slope(active, TRIM, side);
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
