// Binary search of the capacitor bank code that puts the divided VCO clock nearest a target count.
module band_search (
  input  logic       clk_ref,    // 125 MHz
  input  logic       rst_n,      // asynchronous, active low
  input  logic       start,      // clk_ref domain, acts on its rising edge
  input  logic [9:0] target,
  input  logic [3:0] half_step,
  input  logic       clk_div,    // VCO / 32, asynchronous to clk_ref
  output logic [4:0] code,
  output logic       busy,
  output logic       done,
  output logic       error,
  output logic [9:0] count
);

  // TIMING
  localparam int SETTLE_CYCLES   = 32;   // bank switch and rppd settling, 256 ns
  localparam int WINDOW_CYCLES   = 512;  // 4096 ns, count = f_vco x 128 ns
  localparam int WATCHDOG_CYCLES = 64;   // done returns within about 6 cycles when clk_div runs

  localparam logic [4:0] CODE_LAST = 5'd31;
  localparam logic [9:0] COUNT_FULL = 10'd1023;

  typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, COLLECT, DECIDE} state_t;

  // RESET SYNCHRONISER
  // Assertion is asynchronous; release is retimed to clk_ref.
  logic [1:0] reset_chain;
  logic       reset_ref_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) reset_chain <= 2'b00;
    else        reset_chain <= {reset_chain[0], 1'b1};
  end

  assign reset_ref_n = reset_chain[1];

  // CLK_DIV DOMAIN
  // These flops take rst_n directly, so they clear even when clk_ref is stopped. Their release
  // is not timed against clk_div; it is harmless because every input holds its reset value
  // until the window opens, at least two clk_ref cycles after release.
  logic       window;            // clk_ref: counting window
  logic       window_first_div;
  logic       window_div;        // window as clk_div sees it
  logic       counting_div;      // returned flag: high while the counter runs
  logic [9:0] count_div;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      window_first_div <= 1'b0;
      window_div       <= 1'b0;
      counting_div     <= 1'b0;
      count_div        <= '0;
    end else begin
      window_first_div <= window;
      window_div       <= window_first_div;
      counting_div     <= window_div;
      if (window_div && !counting_div)
        count_div <= 10'd1;      // first edge of the window
      else if (window_div && count_div != COUNT_FULL)
        count_div <= count_div + 10'd1;
    end
  end

  // DONE SYNCHRONISER
  // The fall of the returned flag after its rise is the done: count_div has then stopped and
  // holds until the next window, so it is copied into clk_ref as a stable bus, and only that
  // copy feeds the decision.
  logic counting_first;
  logic counting_ref;

  always_ff @(posedge clk_ref or negedge reset_ref_n) begin
    if (!reset_ref_n) begin
      counting_first <= 1'b0;
      counting_ref   <= 1'b0;
    end else begin
      counting_first <= counting_div;
      counting_ref   <= counting_first;
    end
  end

  // DECISION
  logic [9:0]  measured;         // clk_ref copy of count_div
  logic [10:0] count_plus_step;
  logic [10:0] target_wide;
  logic        keep;
  logic        above_every_band;
  logic        below_every_band;

  assign count_plus_step  = {1'b0, measured} + {7'd0, half_step};
  assign target_wide      = {1'b0, target};
  assign keep             = count_plus_step >= target_wide;
  // A result saturated at code 0 or 31 is an error when that band's count misses the target by
  // more than half_step + 1. Code 31 is the last trial, so its count is at hand; code 0 is never
  // a trial and gets one extra window.
  assign above_every_band = count_plus_step + 11'd1 < target_wide;
  assign below_every_band = {1'b0, measured} > target_wide + {7'd0, half_step} + 11'd1;

  // SEARCH
  state_t     state;
  logic       start_last;
  logic [4:0] trial;             // one-hot bit under test
  logic       verify;            // extra window at code 0
  logic       seen_counting;
  logic [9:0] timer;
  logic [6:0] watchdog;
  logic       waiting;
  logic       collected;
  logic [4:0] code_kept;

  assign collected = seen_counting && !counting_ref;
  assign waiting   = (state == SETTLE && timer == '0 && counting_ref)
                   || (state == COLLECT && !collected);
  assign code_kept = keep ? code : (code & ~trial);

  always_ff @(posedge clk_ref or negedge reset_ref_n) begin
    if (!reset_ref_n) begin
      state         <= IDLE;
      start_last    <= 1'b0;
      trial         <= '0;
      verify        <= 1'b0;
      seen_counting <= 1'b0;
      timer         <= '0;
      watchdog      <= '0;
      window        <= 1'b0;
      measured      <= '0;
      code          <= '0;
      busy          <= 1'b0;
      done          <= 1'b0;
      error         <= 1'b0;
      count         <= '0;
    end else begin
      start_last <= start;
      watchdog   <= waiting ? watchdog + 7'd1 : 7'd0;

      if (waiting && watchdog == 7'(WATCHDOG_CYCLES - 1)) begin
        // clk_div gave no done: end with the bits decided so far
        state  <= IDLE;
        window <= 1'b0;
        code   <= code & ~trial;
        busy   <= 1'b0;
        done   <= 1'b1;
        error  <= 1'b1;
      end else begin
        case (state)
          IDLE: begin
            if (start && !start_last) begin
              state  <= SETTLE;
              trial  <= 5'b10000;
              verify <= 1'b0;
              code   <= 5'b10000;
              timer  <= 10'(SETTLE_CYCLES - 1);
              busy   <= 1'b1;
              done   <= 1'b0;
              error  <= 1'b0;
              count  <= '0;
            end
          end

          SETTLE: begin
            if (timer != '0) begin
              timer <= timer - 10'd1;
            end else if (!counting_ref) begin
              state         <= WINDOW;
              window        <= 1'b1;
              seen_counting <= 1'b0;
              timer         <= 10'(WINDOW_CYCLES - 1);
            end
          end

          WINDOW: begin
            seen_counting <= seen_counting || counting_ref;
            if (timer != '0) begin
              timer <= timer - 10'd1;
            end else begin
              state  <= COLLECT;
              window <= 1'b0;
            end
          end

          COLLECT: begin
            seen_counting <= seen_counting || counting_ref;
            if (collected) begin
              measured <= count_div;
              state    <= DECIDE;
            end
          end

          DECIDE: begin
            if (verify) begin
              count <= measured;
              error <= above_every_band;
              state <= IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
            end else begin
              if (keep) count <= measured;
              if (trial[0]) begin
                if (code_kept == '0) begin
                  // verification window at code 0
                  state  <= SETTLE;
                  verify <= 1'b1;
                  code   <= '0;
                  timer  <= 10'(SETTLE_CYCLES - 1);
                end else begin
                  code  <= code_kept;
                  error <= (code_kept == CODE_LAST) && below_every_band;
                  state <= IDLE;
                  busy  <= 1'b0;
                  done  <= 1'b1;
                end
              end else begin
                code  <= code_kept | (trial >> 1);
                trial <= trial >> 1;
                state <= SETTLE;
                timer <= 10'(SETTLE_CYCLES - 1);
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
