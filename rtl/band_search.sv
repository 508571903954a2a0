// Binary search of the capacitor bank code that puts the divided VCO clock nearest a target count,
// then, with band_check high, a check of that band at the loop's low and high control levels.
module band_search (
  input  logic       clk_ref,    // 125 MHz
  input  logic       rst_n,      // asynchronous, active low
  input  logic       start,      // clk_ref domain, acts on its rising edge
  input  logic       band_check, // 0: the search at 0.6 V alone; read at start
  input  logic [9:0] target,
  input  logic [3:0] half_step,
  input  logic       clk_div,    // VCO / 32, asynchronous to clk_ref
  output logic [4:0] code,
  output logic [1:0] vctrl_sel,  // control voltage asked of the loop, see VCTRL LEVELS
  output logic       fast,       // bias filters bypassed, from start until done
  output logic       busy,
  output logic       done,
  output logic       error,
  output logic [9:0] count       // the kept count of the search at 0.6 V
);

  // VCTRL LEVELS
  // The loop drives vctrl itself or holds it at one of its levels; the levels are the loop's.
  localparam logic [1:0] VCTRL_LOOP  = 2'd0;  // loop closed
  localparam logic [1:0] VCTRL_MID   = 2'd1;  // 0.6 V, the search
  localparam logic [1:0] VCTRL_LOW   = 2'd2;  // 0.30 V, low end of the loop's range (band_table.LOW_VCTRL)
  localparam logic [1:0] VCTRL_HIGH  = 2'd3;  // 0.90 V, high end of the loop's range (band_table.HIGH_VCTRL)

  // CHECK MARGINS
  // Room in check counts between a kept target and the band's ends, for the tank's drift over
  // -20 to 100 C after calibration (band_table.M_LOW, M_HIGH).
  localparam logic [11:0] M_LOW  = 12'd8;   // 12.65 MHz drift hot to cold, bypass, rounding
  localparam logic [11:0] M_HIGH = 12'd10;  // 15.59 MHz drift cold to hot, bypass, rounding

  // TIMING
  localparam int SETTLE_CYCLES       = 32;    // bank switch and rppd settling, 256 ns
  localparam int WINDOW_CYCLES       = 512;   // 4096 ns, count = f_vco x 128 ns
  // The loop slews vctrl by up to 0.6 V onto a held level; 1024 ns leaves it about 5 time
  // constants of a 200 ns hold driver, well under a check count. With the check it also comes
  // before the first search window, as the loop leaves vctrl where it last locked.
  localparam int CHECK_SETTLE_CYCLES = 128;
  localparam int CHECK_WINDOW_CYCLES = 2048;  // 4 x WINDOW_CYCLES: a check count is 4 x a search count
  localparam int STEP_LIMIT          = 4;     // band steps of one check, both levels together
  localparam int WATCHDOG_CYCLES     = 64;    // done returns within about 6 cycles when clk_div runs

  localparam logic [4:0]  CODE_LAST        = 5'd31;
  localparam logic [9:0]  COUNT_FULL       = 10'd1023;
  localparam logic [11:0] CHECK_COUNT_FULL = 12'd4095;

  // DECIDE is 3'd4: the corner bench reads it
  typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, COLLECT, DECIDE} state_t;
  typedef enum logic [1:0] {SEARCH, CHECK_LOW, CHECK_HIGH} phase_t;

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
  logic        window;           // clk_ref: counting window
  logic        window_first_div;
  logic        window_div;       // window as clk_div sees it
  logic        counting_div;     // returned flag: high while the counter runs
  logic [11:0] count_div;        // saturates; a search window stays under 1023 below 8 GHz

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
        count_div <= 12'd1;      // first edge of the window
      else if (window_div && count_div != CHECK_COUNT_FULL)
        count_div <= count_div + 12'd1;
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
  logic [11:0] measured;         // clk_ref copy of count_div
  logic [9:0]  measured_search;  // the copy saturated to a search count
  logic [10:0] count_plus_step;
  logic [10:0] target_wide;
  logic [11:0] target_check;     // 4 x target, the target as a check count
  logic [12:0] low_limit;        // 4 x target - M_LOW, may be negative
  logic [12:0] high_limit;       // 4 x target + M_HIGH, up to 4102
  logic        keep;
  logic        above_every_band;
  logic        below_every_band;
  logic        band_above;       // low level: the band lies above the target
  logic        band_below;       // high level: the band lies below the target

  assign measured_search  = (measured[11:10] != 2'b00) ? COUNT_FULL : measured[9:0];
  assign count_plus_step  = {1'b0, measured_search} + {7'd0, half_step};
  assign target_wide      = {1'b0, target};
  assign keep             = count_plus_step >= target_wide;
  // A result saturated at code 0 or 31 is an error when that band's count misses the target by
  // more than half_step + 1. Code 31 is the last trial, so its count is at hand; code 0 is never
  // a trial and gets one extra window. With the check, the check's limits take their place.
  assign above_every_band = count_plus_step + 11'd1 < target_wide;
  assign below_every_band = {1'b0, measured_search} > target_wide + {7'd0, half_step} + 11'd1;

  // The limits are one bit wider than a check count: the low one goes below zero under
  // target 2, where every count lies above it, and the high one passes 4095.
  assign target_check = {target, 2'b00};
  assign low_limit    = {1'b0, target_check} - {1'b0, M_LOW};
  assign high_limit   = {1'b0, target_check} + {1'b0, M_HIGH};
  assign band_above   = low_limit[12] || ({1'b0, measured} > low_limit);
  assign band_below   = {1'b0, measured} < high_limit;

  // SEARCH AND CHECK
  state_t     state;
  phase_t     phase;
  logic       start_last;
  logic       check_on;          // band_check taken at start
  logic [4:0] trial;             // one-hot bit under test
  logic       verify;            // extra window at code 0
  logic       stepped_down;      // the low level moved the code
  logic [2:0] steps;
  logic       seen_counting;
  logic [10:0] timer;
  logic [6:0] watchdog;
  logic       waiting;
  logic       collected;
  logic [4:0] code_kept;
  logic       step_refused;      // a step past the limit, the last code or code 0, or back up

  assign collected    = seen_counting && !counting_ref;
  assign waiting      = (state == SETTLE && timer == '0 && counting_ref)
                      || (state == COLLECT && !collected);
  assign code_kept    = keep ? code : (code & ~trial);
  assign step_refused = (steps == 3'(STEP_LIMIT))
                      || (phase == CHECK_LOW && code == CODE_LAST)
                      || (phase == CHECK_HIGH && (code == '0 || stepped_down));
  assign fast         = busy;

  always_ff @(posedge clk_ref or negedge reset_ref_n) begin
    if (!reset_ref_n) begin
      state         <= IDLE;
      phase         <= SEARCH;
      start_last    <= 1'b0;
      check_on      <= 1'b0;
      trial         <= '0;
      verify        <= 1'b0;
      stepped_down  <= 1'b0;
      steps         <= '0;
      seen_counting <= 1'b0;
      timer         <= '0;
      watchdog      <= '0;
      window        <= 1'b0;
      measured      <= '0;
      code          <= '0;
      vctrl_sel     <= VCTRL_LOOP;
      busy          <= 1'b0;
      done          <= 1'b0;
      error         <= 1'b0;
      count         <= '0;
    end else begin
      start_last <= start;
      watchdog   <= waiting ? watchdog + 7'd1 : 7'd0;

      if (waiting && watchdog == 7'(WATCHDOG_CYCLES - 1)) begin
        // clk_div gave no done: end with the bits decided so far, or the code under check
        state     <= IDLE;
        window    <= 1'b0;
        if (phase == SEARCH) code <= code & ~trial;
        vctrl_sel <= VCTRL_LOOP;
        busy      <= 1'b0;
        done      <= 1'b1;
        error     <= 1'b1;
      end else begin
        case (state)
          IDLE: begin
            if (start && !start_last) begin
              state        <= SETTLE;
              phase        <= SEARCH;
              check_on     <= band_check;
              trial        <= 5'b10000;
              verify       <= 1'b0;
              stepped_down <= 1'b0;
              steps        <= '0;
              code         <= 5'b10000;
              timer        <= band_check ? 11'(CHECK_SETTLE_CYCLES - 1) : 11'(SETTLE_CYCLES - 1);
              vctrl_sel    <= VCTRL_MID;
              busy         <= 1'b1;
              done         <= 1'b0;
              error        <= 1'b0;
              count        <= '0;
            end
          end

          SETTLE: begin
            if (timer != '0) begin
              timer <= timer - 11'd1;
            end else if (!counting_ref) begin
              state         <= WINDOW;
              window        <= 1'b1;
              seen_counting <= 1'b0;
              timer         <= (phase == SEARCH) ? 11'(WINDOW_CYCLES - 1) : 11'(CHECK_WINDOW_CYCLES - 1);
            end
          end

          WINDOW: begin
            seen_counting <= seen_counting || counting_ref;
            if (timer != '0) begin
              timer <= timer - 11'd1;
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
            case (phase)
              SEARCH: begin
                if (verify) begin
                  count <= measured_search;
                  if (check_on) begin
                    phase     <= CHECK_LOW;
                    vctrl_sel <= VCTRL_LOW;
                    state     <= SETTLE;
                    timer     <= 11'(CHECK_SETTLE_CYCLES - 1);
                  end else begin
                    error     <= above_every_band;
                    state     <= IDLE;
                    vctrl_sel <= VCTRL_LOOP;
                    busy      <= 1'b0;
                    done      <= 1'b1;
                  end
                end else begin
                  if (keep) count <= measured_search;
                  if (trial[0]) begin
                    if (code_kept == '0) begin
                      // verification window at code 0
                      state  <= SETTLE;
                      verify <= 1'b1;
                      code   <= '0;
                      timer  <= 11'(SETTLE_CYCLES - 1);
                    end else if (check_on) begin
                      code      <= code_kept;
                      phase     <= CHECK_LOW;
                      vctrl_sel <= VCTRL_LOW;
                      state     <= SETTLE;
                      timer     <= 11'(CHECK_SETTLE_CYCLES - 1);
                    end else begin
                      code      <= code_kept;
                      error     <= (code_kept == CODE_LAST) && below_every_band;
                      state     <= IDLE;
                      vctrl_sel <= VCTRL_LOOP;
                      busy      <= 1'b0;
                      done      <= 1'b1;
                    end
                  end else begin
                    code  <= code_kept | (trial >> 1);
                    trial <= trial >> 1;
                    state <= SETTLE;
                    timer <= 11'(SETTLE_CYCLES - 1);
                  end
                end
              end

              CHECK_LOW: begin
                if (band_above && !step_refused) begin
                  // target under the band's kept range at the low level: next lower band
                  code         <= code + 5'd1;
                  steps        <= steps + 3'd1;
                  stepped_down <= 1'b1;
                  state        <= SETTLE;
                  timer        <= 11'(CHECK_SETTLE_CYCLES - 1);
                end else if (band_above) begin
                  error     <= 1'b1;
                  state     <= IDLE;
                  vctrl_sel <= VCTRL_LOOP;
                  busy      <= 1'b0;
                  done      <= 1'b1;
                end else begin
                  phase     <= CHECK_HIGH;
                  vctrl_sel <= VCTRL_HIGH;
                  state     <= SETTLE;
                  timer     <= 11'(CHECK_SETTLE_CYCLES - 1);
                end
              end

              CHECK_HIGH: begin
                if (band_below && !step_refused) begin
                  // target over the band's kept range at the high level: next higher band
                  code  <= code - 5'd1;
                  steps <= steps + 3'd1;
                  state <= SETTLE;
                  timer <= 11'(CHECK_SETTLE_CYCLES - 1);
                end else begin
                  // a band below the target after a step down leaves it between two bands
                  error     <= band_below;
                  state     <= IDLE;
                  vctrl_sel <= VCTRL_LOOP;
                  busy      <= 1'b0;
                  done      <= 1'b1;
                end
              end

              default: state <= IDLE;
            endcase
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
