// JARRO calibration logic

module jarro_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cancel,
    input  logic       range,
    input  logic       osc,
    input  logic [6:0] trim_in,
    output logic [6:0] trim,
    output logic [6:0] code,
    output logic       busy,
    output logic       done,
    output logic       range_error
);

  // Step timing in 26 MHz cycles, 1 MHz range
  localparam logic [17:0] SETTLE_LAST = 18'd259;
  localparam logic [17:0] WINDOW_LAST = 18'd26623;

  // Step timing in 26 MHz cycles, 32 kHz range
  localparam logic [17:0] SETTLE_LAST_32K = 18'd7799;
  localparam logic [17:0] TIMEOUT_LAST_32K = 18'd259999;
  localparam logic [4:0] PERIODS_LAST_32K = 5'd31;

  // Targets, 1 MHz range in oscillator edges
  localparam logic [17:0] TARGET_EDGES = 18'd1024;
  localparam logic [18:0] TWICE_TARGET_EDGES = 19'd2048;
  localparam logic [17:0] FEWEST_EDGES = 18'd64;

  // Targets, 32 kHz range in eighths of a clock cycle, because 32 periods of 32.768 kHz last
  // 25,390.625 cycles. No count can tie with them.
  localparam logic [20:0] TARGET_EIGHTHS = 21'd203125;
  localparam logic [21:0] TWICE_TARGET_EIGHTHS = 22'd406250;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    MEASURE,
    DECIDE,
    FINISH
  } state_t;

  state_t state;
  logic [1:0] reset_sync;
  logic ready;
  logic [2:0] osc_sync;
  logic osc_rise;
  logic start_last;
  logic start_rise;
  logic search_range;
  logic stop;
  logic [6:0] trial;
  logic [2:0] bit_index;
  logic zero_step;
  logic [17:0] timer;
  logic [17:0] count;
  logic armed;
  logic [4:0] periods;
  logic keep;
  logic too_few;
  logic [6:0] kept_code;
  logic [6:0] rejected_code;
  logic [17:0] kept_count;
  logic [17:0] rejected_count;
  logic kept_seen;
  logic rejected_seen;
  logic [18:0] count_sum;
  logic kept_nearer;

  // Release reset on the clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign ready = reset_sync[1];

  // Drive TRIM. The select needs no clock, so a reset or a RANGE change with the crystal
  // stopped still puts the stored code of the selected range on TRIM.
  assign trim = (busy && range == search_range) ? trial : trim_in;

  // Synchronise the oscillator and find its rising edges
  always_ff @(posedge clk or negedge ready)
    if (!ready) osc_sync <= 3'b000;
    else osc_sync <= {osc_sync[1:0], osc};

  assign osc_rise = osc_sync[1] & ~osc_sync[2];

  // Find the rising edge of start. The history resets high, so a start held high through
  // reset does not begin a search.
  always_ff @(posedge clk or negedge ready)
    if (!ready) start_last <= 1'b1;
    else start_last <= start;

  assign start_rise = start & ~start_last;

  // End a search on cancel or on a RANGE change
  assign stop = state != IDLE && (cancel || range != search_range);

  // Judge a count. A slower oscillator counts fewer edges in the 1 MHz range but more clock
  // cycles in the 32 kHz range, so both keep the bit.
  assign keep = search_range ? {count, 3'b000} >= TARGET_EIGHTHS : count <= TARGET_EDGES;
  assign too_few = !search_range && count < FEWEST_EDGES;

  // Pick the nearer of the bracketing codes. In the 1 MHz range the kept code is nearer when
  // 1024 - kept_count <= rejected_count - 1024, so a tie goes to the kept code.
  // The 32 kHz range also compares counts, not frequencies. Comparing reciprocals would need a
  // multiplier, and the two rules disagree only when both codes lie within about 0.01% of
  // the same distance from 32.768 kHz.
  assign count_sum = kept_count + rejected_count;
  assign kept_nearer = search_range ? {count_sum, 3'b000} < TWICE_TARGET_EIGHTHS :
                                      count_sum >= TWICE_TARGET_EDGES;

  // Run the search
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      state <= IDLE;
      busy <= 1'b0;
      done <= 1'b0;
      range_error <= 1'b0;
      code <= 7'd0;
      search_range <= 1'b0;
      trial <= 7'd0;
      bit_index <= 3'd0;
      zero_step <= 1'b0;
      timer <= '0;
      count <= '0;
      armed <= 1'b0;
      periods <= '0;
      kept_code <= 7'd0;
      rejected_code <= 7'd0;
      kept_count <= '0;
      rejected_count <= '0;
      kept_seen <= 1'b0;
      rejected_seen <= 1'b0;
    end else if (stop) begin
      state <= IDLE;
      busy <= 1'b0;
    end else
      case (state)
        IDLE:
          if (start_rise && !cancel) begin
            search_range <= range;
            trial <= 7'b1000000;
            done <= 1'b0;
            range_error <= 1'b0;
            busy <= 1'b1;
            bit_index <= 3'd6;
            zero_step <= 1'b0;
            kept_seen <= 1'b0;
            rejected_seen <= 1'b0;
            timer <= '0;
            state <= SETTLE;
          end

        // Wait for the oscillator to run at the trial code
        SETTLE:
          if (timer == (search_range ? SETTLE_LAST_32K : SETTLE_LAST)) begin
            timer <= '0;
            count <= '0;
            armed <= 1'b0;
            periods <= '0;
            state <= MEASURE;
          end else timer <= timer + 1'b1;

        // Measure the trial code
        MEASURE:
          if (!search_range) begin
            // Count oscillator edges over the window
            if (osc_rise) count <= count + 1'b1;
            if (timer == WINDOW_LAST) state <= DECIDE;
            else timer <= timer + 1'b1;
          end else begin
            // Count clock cycles over 32 periods, or give up on a stopped oscillator
            if (armed && osc_rise && periods == PERIODS_LAST_32K) begin
              count <= count + 1'b1;
              state <= DECIDE;
            end else if (timer == TIMEOUT_LAST_32K) begin
              range_error <= 1'b1;
              busy <= 1'b0;
              state <= IDLE;
            end else begin
              timer <= timer + 1'b1;
              if (armed) count <= count + 1'b1;
              if (osc_rise) begin
                armed <= 1'b1;
                if (armed) periods <= periods + 1'b1;
              end
            end
          end

        // Record the trial and choose the next one
        DECIDE:
          // Give up on a stopped oscillator
          if (too_few) begin
            range_error <= 1'b1;
            busy <= 1'b0;
            state <= IDLE;
          end else begin
            if (keep) begin
              kept_code <= trial;
              kept_count <= count;
              kept_seen <= 1'b1;
            end else begin
              rejected_code <= trial;
              rejected_count <= count;
              rejected_seen <= 1'b1;
            end
            timer <= '0;
            if (bit_index != 3'd0) begin
              if (!keep) trial[bit_index] <= 1'b0;
              trial[bit_index-1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
              state <= SETTLE;
            end else if (!zero_step && !kept_seen && !keep) begin
              // Measure code 0 as well, because every trial so far was too fast
              trial <= 7'd0;
              zero_step <= 1'b1;
              state <= SETTLE;
            end else state <= FINISH;
          end

        // Give the nearer code, or flag a target out of reach
        FINISH: begin
          if (kept_seen && rejected_seen) begin
            code <= kept_nearer ? kept_code : rejected_code;
            done <= 1'b1;
          end else range_error <= 1'b1;
          busy <= 1'b0;
          state <= IDLE;
        end

        default: begin
          busy <= 1'b0;
          state <= IDLE;
        end
      endcase

endmodule
