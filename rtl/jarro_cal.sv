// JARRO calibration logic

module jarro_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cancel,
    input  logic       osc,
    input  logic [6:0] trim_in,
    input  logic       load,
    output logic [6:0] trim,
    output logic       busy,
    output logic       done,
    output logic       range_error
);

  // Search timing in 26 MHz cycles
  localparam logic [14:0] SETTLE_LAST = 15'd259;
  localparam logic [14:0] WINDOW_LAST = 15'd26623;

  // Counts saturate at 4095. The fastest corner gives about 1,400, so only a broken or far too
  // fast oscillator reaches it, and a saturated count still reads as too fast.
  localparam int COUNT_WIDTH = 12;
  localparam logic [COUNT_WIDTH-1:0] COUNT_FULL = '1;
  localparam logic [COUNT_WIDTH-1:0] TARGET_COUNT = 12'd1024;
  localparam logic [COUNT_WIDTH:0] TWICE_TARGET = 13'd2048;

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
  logic [6:0] trim_reg;
  logic [6:0] saved_code;
  logic [2:0] bit_index;
  logic zero_step;
  logic [14:0] timer;
  logic [COUNT_WIDTH-1:0] count;
  logic keep;
  logic [6:0] kept_code;
  logic [6:0] rejected_code;
  logic [COUNT_WIDTH-1:0] kept_count;
  logic [COUNT_WIDTH-1:0] rejected_count;
  logic kept_seen;
  logic rejected_seen;
  logic [COUNT_WIDTH:0] count_sum;

  // Release reset on the clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign ready = reset_sync[1];

  // Show the stored code during reset. The path from trim_in is combinational so that a
  // reset with the crystal stopped still drives the stored code onto TRIM.
  assign trim = ready ? trim_reg : trim_in;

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

  // Judge a count against the target
  assign keep = count <= TARGET_COUNT;

  // Pick the nearer of the bracketing codes. The kept code is nearer when
  // 1024 - kept_count <= rejected_count - 1024, so a tie goes to the kept code c.
  assign count_sum = kept_count + rejected_count;

  // Hold the code in use. This register has no reset: it loads trim_in on every clock while
  // reset is held, and the output multiplexer hides it until then.
  always_ff @(posedge clk)
    if (!ready) trim_reg <= trim_in;
    else if (state != IDLE && cancel) trim_reg <= saved_code;
    else
      case (state)
        IDLE:
          if (start_rise) trim_reg <= 7'b1000000;
          else if (load) trim_reg <= trim_in;
        SETTLE, MEASURE: ;
        DECIDE:
          if (bit_index != 3'd0) begin
            if (!keep) trim_reg[bit_index] <= 1'b0;
            trim_reg[bit_index-1] <= 1'b1;
          end else if (!zero_step && !kept_seen && !keep) trim_reg <= 7'd0;
        FINISH:
          if (!kept_seen || !rejected_seen) trim_reg <= saved_code;
          else if (count_sum >= TWICE_TARGET) trim_reg <= kept_code;
          else trim_reg <= rejected_code;
        default: trim_reg <= saved_code;
      endcase

  // Run the search
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      state <= IDLE;
      busy <= 1'b0;
      done <= 1'b0;
      range_error <= 1'b0;
      saved_code <= 7'd0;
      bit_index <= 3'd0;
      zero_step <= 1'b0;
      timer <= '0;
      count <= '0;
      kept_code <= 7'd0;
      rejected_code <= 7'd0;
      kept_count <= '0;
      rejected_count <= '0;
      kept_seen <= 1'b0;
      rejected_seen <= 1'b0;
    end else if (state != IDLE && cancel) begin
      state <= IDLE;
      busy <= 1'b0;
    end else
      case (state)
        IDLE:
          if (start_rise) begin
            saved_code <= load ? trim_in : trim_reg;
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
          if (timer == SETTLE_LAST) begin
            timer <= '0;
            count <= '0;
            state <= MEASURE;
          end else timer <= timer + 1'b1;

        // Count oscillator edges over the window
        MEASURE: begin
          if (osc_rise && count != COUNT_FULL) count <= count + 1'b1;
          if (timer == WINDOW_LAST) state <= DECIDE;
          else timer <= timer + 1'b1;
        end

        // Record the trial and choose the next one
        DECIDE: begin
          if (keep) begin
            kept_code <= trim_reg;
            kept_count <= count;
            kept_seen <= 1'b1;
          end else begin
            rejected_code <= trim_reg;
            rejected_count <= count;
            rejected_seen <= 1'b1;
          end
          timer <= '0;
          if (bit_index != 3'd0) begin
            bit_index <= bit_index - 1'b1;
            state <= SETTLE;
          end else if (!zero_step && !kept_seen && !keep) begin
            // Measure code 0 as well, because every trial so far was too fast
            zero_step <= 1'b1;
            state <= SETTLE;
          end else state <= FINISH;
        end

        // Settle on the nearer code or restore the saved one
        FINISH: begin
          if (!kept_seen || !rejected_seen) range_error <= 1'b1;
          else done <= 1'b1;
          busy <= 1'b0;
          state <= IDLE;
        end

        default: begin
          busy <= 1'b0;
          state <= IDLE;
        end
      endcase

endmodule
