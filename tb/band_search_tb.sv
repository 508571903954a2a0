`timescale 1ns / 1fs

module band_search_tb;

  // the model's band table at tt (tb/band_table_model_tt.svh), or another that the bench is given
  `include `BAND_TABLE

  // TIMING
  localparam real REF_PERIOD_NS   = 8.0;
  localparam real WINDOW_NS       = 512 * REF_PERIOD_NS;
  localparam real CHECK_WINDOW_NS = 2048 * REF_PERIOD_NS;
  localparam real BANK_DELAY_NS   = 20.0;      // bank switch, rppd and divider latency
  localparam real VCTRL_DELAY_NS  = 400.0;     // the loop slewing vctrl onto a held level
  localparam int  SETTLE_CYCLES   = 32;
  localparam int  CHECK_SETTLE_CYCLES = 128;
  localparam int  STEP_LIMIT      = 4;
  localparam int  M_LOW           = 8;         // check counts kept under 4 x target at the low level
  localparam int  M_HIGH          = 10;        // and over it at the high level (band_table.py)
  localparam int  SEARCH_CYCLES   = 5000;      // 40 us; a search takes about 2800
  // six search windows of 549 cycles, 96 more for the first level settle, and six check windows
  // of 2182 (128 + 2048, collect and decide): 16482, margin about 100
  localparam int  CHECKED_CYCLES  = 16580;
  localparam int  STOPPED_CYCLES  = 620;       // settle 32, window 512, watchdog 64, margin 12
  localparam int  CHECK_STOPPED_CYCLES = 2124; // rest of a check window 2048, watchdog 64, margin 12
  localparam int  SEED_FIRST      = 1013;
  localparam int  SEED_RUNS       = 6;
  localparam real BENCH_LIMIT_NS  = 12.0e6;

  // DEVICE UNDER TEST
  logic       clk_ref    = 1'b0;
  logic       rst_n      = 1'b0;
  logic       start      = 1'b0;
  logic       band_check = 1'b0;
  logic [9:0] target     = '0;
  logic [3:0] half_step  = '0;
  logic       clk_div    = 1'b0;
  wire  [4:0] code;
  wire  [1:0] vctrl_sel;
  wire        fast;
  wire        busy;
  wire        done;
  wire        error;
  wire  [9:0] count;

  band_search dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .band_check(band_check), .target(target),
    .half_step(half_step), .clk_div(clk_div), .code(code), .vctrl_sel(vctrl_sel), .fast(fast),
    .busy(busy), .done(done), .error(error), .count(count)
  );

  always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

  // DIVIDED VCO CLOCK
  // The tank follows the code after the bank delay and the selected level after the loop's slew;
  // the period comes from the table. level_as[sel] is the table level that the tank shows while
  // vctrl_sel is sel: {1, 1, 2, 3} is the table itself; other maps stand for tanks whose tuning
  // is flat over part of the range (a C-V midpoint moved by a corner, or a control line stuck).
  // A frozen bank keeps the code of the first check window (a stuck bank driver).
  logic [4:0] code_tank    = '0;
  int         sel_tank     = 0;
  int         level_as [4];
  bit         frozen       = 1'b0;
  int         frozen_code  = 0;
  bit         freeze_bank  = 1'b0;
  bit         div_on       = 1'b0;
  real        div_phase_ns = 0.0;

  function automatic real tank_period(input int band, input int sel);
    return band_period_at_ns(band, level_as[sel]);
  endfunction

  always @(code or frozen) code_tank <= #(BANK_DELAY_NS) (frozen ? frozen_code[4:0] : code);
  always @(vctrl_sel) sel_tank <= #(VCTRL_DELAY_NS) vctrl_sel;

  // With round_check at 1 or -1, each check window restarts clk_div at its opening with the
  // phase that makes its count the whole periods rounded up or down.
  int   round_check = 0;
  int   meant_count [16];
  int   check_opened = 0;
  event realign;

  always begin
    wait (div_on);
    #(div_phase_ns);
    fork : running
      while (1'b1) begin
        clk_div = 1'b1;
        #(tank_period(code_tank, sel_tank) / 2.0);
        clk_div = 1'b0;
        #(tank_period(code_tank, sel_tank) / 2.0);
      end
      wait (!div_on);
      @(realign);
    join_any
    disable running;
    clk_div = 1'b0;
  end

  always @(posedge dut.window) if (round_check != 0 && (vctrl_sel === 2'd2 || vctrl_sel === 2'd3)) begin
    real period, periods, share;
    period  = tank_period(code_tank, sel_tank);
    periods = CHECK_WINDOW_NS / period;
    share   = periods - $floor(periods);
    if (round_check > 0 && share > 0.0) begin
      div_phase_ns = share * period / 2.0;
      meant_count[check_opened] = $rtoi($floor(periods)) + 1;
    end else begin
      div_phase_ns = (share + 1.0) * period / 2.0;
      meant_count[check_opened] = $rtoi($floor(periods));
    end
    check_opened++;
    ->realign;
  end

  task automatic set_levels(input int at_mid, input int at_low, input int at_high);
    level_as[0] = at_mid;      // the loop: the tank where the search left it
    level_as[1] = at_mid;
    level_as[2] = at_low;
    level_as[3] = at_high;
  endtask

  // CHECKS
  int  failures = 0;
  bit  verbose;
  int  seed;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  function automatic real expected_count(input int band);
    return WINDOW_NS / tank_period(band, 1);
  endfunction

  function automatic real check_count(input int band, input int sel);
    return CHECK_WINDOW_NS / tank_period(band, sel);
  endfunction

  function automatic real half_band_step(input int band);
    real below, above;
    below = (band < 31) ? expected_count(band) - expected_count(band + 1) : 0.0;
    above = (band > 0) ? expected_count(band - 1) - expected_count(band) : 0.0;
    return ((below > above) ? below : above) / 2.0;
  endfunction

  // error rule at a saturated code, for one possible count
  function automatic bit saturated_error(input int band, input int measured, input int wanted, input int half);
    if (band == 0)  return measured + half + 1 < wanted;
    if (band == 31) return measured > wanted + half + 1;
    return 1'b0;
  endfunction

  // reduction xor: $isunknown gave false alarms in Icarus 13
  function automatic bit outputs_known();
    return (^{code, vctrl_sel, fast, busy, done, error, count}) !== 1'bx;
  endfunction

  // WINDOWS AS THE BENCH SEES THEM
  // Each window's level and code, and the time they held before it opened. The check windows
  // make the trace, e.g. " L16 L17 H17".
  bit      monitor_on     = 1'b0;
  bit      check_taken    = 1'b0;    // band_check at the last start
  int      search_windows = 0;
  string   trace          = "";
  realtime last_change    = 0.0;
  realtime last_level     = 0.0;

  always @(vctrl_sel) last_level = $realtime;

  always @(code or vctrl_sel) begin
    last_change = $realtime;
    #0.001;
    if (monitor_on && dut.window === 1'b1)
      fail($sformatf("code %0d or vctrl_sel %0d changed in a window", code, vctrl_sel));
  end

  always @(posedge dut.window) begin
    realtime held, needed;
    held = $realtime - last_change;
    if (vctrl_sel === 2'd1) begin
      search_windows++;
      needed = SETTLE_CYCLES * REF_PERIOD_NS;
    end else begin
      if (vctrl_sel === 2'd2)      trace = {trace, $sformatf(" L%0d", code)};
      else if (vctrl_sel === 2'd3) trace = {trace, $sformatf(" H%0d", code)};
      else if (monitor_on)         fail($sformatf("window opened with vctrl_sel %b", vctrl_sel));
      needed = CHECK_SETTLE_CYCLES * REF_PERIOD_NS;
      if (freeze_bank && !frozen) begin
        frozen_code = code;
        frozen = 1'b1;
      end
    end
    if (monitor_on && held < needed - REF_PERIOD_NS)
      fail($sformatf("window at vctrl_sel %0d code %0d opened %.1f ns after a change, settle %.1f ns",
                     vctrl_sel, code, held, needed));
    // with the check, the loop gets the level settle after every change of level, the first too
    if (monitor_on && check_taken && $realtime - last_level < (CHECK_SETTLE_CYCLES - 1) * REF_PERIOD_NS)
      fail($sformatf("window at vctrl_sel %0d opened %.1f ns after the level changed, settle %.1f ns",
                     vctrl_sel, $realtime - last_level, CHECK_SETTLE_CYCLES * REF_PERIOD_NS));
  end

  // FAST AND VCTRL_SEL IN EVERY STATE
  // Sampled mid-cycle: fast and vctrl_sel 0 while idle (before start, after done), fast high and
  // a level held while busy, the levels taken in the order 1, 2, 3 and 2 only with band_check.
  logic [1:0] sel_last    = 2'd0;
  int         state_samples [8];

  int check_counts [16];
  int check_windows = 0;

  always @(negedge clk_ref) if (monitor_on) begin
    if (dut.state === 3'd4 && (vctrl_sel === 2'd2 || vctrl_sel === 2'd3) && check_windows < 16) begin
      check_counts[check_windows] = dut.measured;
      check_windows++;
    end
    if (^{busy, fast, vctrl_sel, dut.state} === 1'bx) begin
      fail($sformatf("unknown busy %b fast %b vctrl_sel %b", busy, fast, vctrl_sel));
    end else begin
      state_samples[dut.state]++;
      if (busy === 1'b0 && (fast !== 1'b0 || vctrl_sel !== 2'd0))
        fail($sformatf("idle in state %0d: fast %b vctrl_sel %0d", dut.state, fast, vctrl_sel));
      if (busy === 1'b1 && (fast !== 1'b1 || vctrl_sel === 2'd0))
        fail($sformatf("busy in state %0d: fast %b vctrl_sel %0d", dut.state, fast, vctrl_sel));
      if (busy === 1'b1 && !check_taken && vctrl_sel !== 2'd1)
        fail($sformatf("band_check low, state %0d: vctrl_sel %0d", dut.state, vctrl_sel));
      if (vctrl_sel !== sel_last && vctrl_sel !== 2'd0
          && !(sel_last == 2'd0 && vctrl_sel == 2'd1) && !(sel_last == 2'd1 && vctrl_sel == 2'd2)
          && !(sel_last == 2'd2 && vctrl_sel == 2'd3))
        fail($sformatf("vctrl_sel from %0d to %0d", sel_last, vctrl_sel));
      sel_last = vctrl_sel;
    end
  end

  task automatic restart_div(input real phase_ns);
    div_on = 1'b0;
    #(2.0 * band_period_ns(31));
    div_phase_ns = phase_ns;
    div_on = 1'b1;
  endtask

  task automatic begin_record(input bit checked);
    search_windows = 0;
    trace          = "";
    check_windows  = 0;
    check_opened   = 0;
    frozen         = 1'b0;
    check_taken    = checked;
  endtask

  task automatic pulse_start(input int wanted, input int half);
    @(posedge clk_ref);
    #1 target = wanted[9:0];
    half_step = half[3:0];
    begin_record(band_check);
    start = 1'b1;
    repeat (2) @(posedge clk_ref);
    #1 start = 1'b0;
    if (busy !== 1'b1 || done !== 1'b0 || fast !== 1'b1 || vctrl_sel !== 2'd1)
      fail($sformatf("target %0d: busy %b done %b fast %b vctrl_sel %0d after start",
                     wanted, busy, done, fast, vctrl_sel));
  endtask

  task automatic wait_done(input int limit_cycles, output bit finished, output real took_ns);
    real begun;
    int  cycle;
    begun = $realtime;
    finished = 1'b0;
    for (cycle = 0; cycle < limit_cycles && !finished; cycle++) begin
      @(posedge clk_ref);
      #1 finished = (done === 1'b1 && busy === 1'b0);
    end
    took_ns = $realtime - begun;
  endtask

  // codes that the search may choose, from the table
  task automatic search_codes(input int wanted, input int half, output int sure_code, output int could_code);
    int band, threshold;
    threshold  = wanted - half;
    sure_code  = 0;
    could_code = 0;
    for (band = 0; band < 32; band++) begin
      if (expected_count(band) >= threshold) sure_code = band;
      if (expected_count(band) > threshold - 1) could_code = band;
    end
  endtask

  // expectation from the table, independent of the search
  task automatic check_result(input string label, input int wanted, input int half);
    int  sure_code, could_code, count_low, count_high;
    real table_count;
    bit  error_low, error_high;
    if (!outputs_known()) begin
      fail($sformatf("%s: unknown output code %b count %b error %b", label, code, count, error));
      return;
    end
    if (trace != "")
      fail($sformatf("%s: band_check low, check windows%s", label, trace));
    if (search_windows != ((code == 5'd0) ? 6 : 5))
      fail($sformatf("%s: %0d search windows ending at code %0d", label, search_windows, code));
    search_codes(wanted, half, sure_code, could_code);
    if (code < sure_code || code > could_code) begin
      fail($sformatf("%s: code %0d, expected %0d to %0d", label, code, sure_code, could_code));
      return;
    end
    table_count = expected_count(code);
    count_low   = $floor(table_count);
    count_high  = $ceil(table_count);
    if (count != count_low && count != count_high)
      fail($sformatf("%s: count %0d at code %0d, expected %0d or %0d", label, count, code, count_low, count_high));
    error_low  = saturated_error(code, count_low, wanted, half);
    error_high = saturated_error(code, count_high, wanted, half);
    if (error !== error_low && error !== error_high)
      fail($sformatf("%s: error %b at code %0d count %.2f", label, error, code, table_count));
    if (!error && !error_low && !error_high
        && (table_count - wanted > half_band_step(code) + 1.0 || wanted - table_count > half_band_step(code) + 1.0))
      fail($sformatf("%s: band count %.2f more than half a step (%.2f) + 1 from %0d", label, table_count, half_band_step(code), wanted));
    if (verbose)
      $display("%s: target %0d half_step %0d code %0d count %0d (table %.2f) error %b",
               label, wanted, half, code, count, table_count, error);
  endtask

  // THE CHECK FROM THE TABLE
  // One path of the check from the search's code: a check window whose count could round either
  // side of its limit (4 x target - M_LOW low, + M_HIGH high) takes the mask's bit (1: step). The
  // count is floor or ceil of the table's.
  function automatic bit could_round(input real exact, input int limit, input bit over, input bit choice);
    if (over) return ($floor(exact) > limit) ? 1'b1 : ($ceil(exact) > limit) ? choice : 1'b0;
    return ($ceil(exact) < limit) ? 1'b1 : ($floor(exact) < limit) ? choice : 1'b0;
  endfunction

  task automatic check_path(input int start_code, input int wanted, input int mask, input bit bank_stuck,
                            output string path, output int final_code, output bit final_error,
                            output int downs, output int ups);
    int  band, steps, window, tank;
    bit  step, level_done, ended;
    band = start_code;
    steps = 0;
    window = 0;
    downs = 0;
    ups = 0;
    path = "";
    final_error = 1'b0;
    level_done = 1'b0;
    ended = 1'b0;
    while (!level_done) begin
      path = {path, $sformatf(" L%0d", band)};
      tank = bank_stuck ? start_code : band;
      step = could_round(check_count(tank, 2), 4 * wanted - M_LOW, 1'b1, mask[window]);
      window++;
      if (!step) level_done = 1'b1;
      else if (steps == STEP_LIMIT || band == 31) begin
        level_done = 1'b1;
        ended = 1'b1;
        final_error = 1'b1;
      end else begin
        band++;
        steps++;
        downs++;
      end
    end
    while (!ended) begin
      path = {path, $sformatf(" H%0d", band)};
      tank = bank_stuck ? start_code : band;
      step = could_round(check_count(tank, 3), 4 * wanted + M_HIGH, 1'b0, mask[window]);
      window++;
      if (!step) ended = 1'b1;
      else if (steps == STEP_LIMIT || band == 0 || downs > 0) begin
        ended = 1'b1;
        final_error = 1'b1;
      end else begin
        band--;
        steps++;
        ups++;
      end
    end
    final_code = band;
  endtask

  // A search with the check: the search part from the table as above, then the check windows and
  // the result against one of the table's paths from the code that the search chose.
  task automatic check_checked(input string label, input int wanted, input int half, input bit bank_stuck,
                               output int downs, output int ups);
    int    start_code, sure_code, could_code, count_low, count_high, band, steps, level, window, counted;
    bit    path_error, ended, diverged;
    real   exact;
    string path, first, more;
    downs = -1;
    ups = -1;
    if (!outputs_known()) begin
      fail($sformatf("%s: unknown output code %b count %b error %b", label, code, count, error));
      return;
    end
    if (trace.len() < 3 || trace.substr(0, 1) != " L") begin
      fail($sformatf("%s: no low-level check window (trace '%s')", label, trace));
      return;
    end
    first = trace.substr(2, trace.len() - 1);
    start_code = first.atoi();
    if (search_windows != ((start_code == 0) ? 6 : 5))
      fail($sformatf("%s: %0d search windows before the check at code %0d", label, search_windows, start_code));
    search_codes(wanted, half, sure_code, could_code);
    if (start_code < sure_code || start_code > could_code) begin
      fail($sformatf("%s: search chose code %0d, expected %0d to %0d", label, start_code, sure_code, could_code));
      return;
    end
    count_low  = $floor(expected_count(start_code));
    count_high = $ceil(expected_count(start_code));
    if (count != count_low && count != count_high)
      fail($sformatf("%s: count %0d at search code %0d, expected %0d or %0d",
                     label, count, start_code, count_low, count_high));
    // replay of the check on the counts that its windows took, each floor or ceil of the table's
    band = start_code;
    steps = 0;
    downs = 0;
    ups = 0;
    level = 2;
    path = "";
    window = 0;
    ended = 1'b0;
    path_error = 1'b0;
    diverged = 1'b0;
    while (!ended && !diverged && window < check_windows) begin
      path = {path, $sformatf(" %s%0d", (level == 2) ? "L" : "H", band)};
      // the replay reads the counts of the windows that the search took, while it follows them
      if (path.len() > trace.len() || trace.substr(0, path.len() - 1) != path) begin
        diverged = 1'b1;
        continue;
      end
      exact = check_count(bank_stuck ? start_code : band, level);
      counted = check_counts[window];
      if (counted != $floor(exact) && counted != $ceil(exact))
        fail($sformatf("%s: check window %0d counted %0d, the table gives %.2f", label, window, counted, exact));
      if (round_check != 0 && counted != meant_count[window])
        fail($sformatf("%s: check window %0d counted %0d, set for %0d", label, window, counted, meant_count[window]));
      window++;
      if (level == 2) begin
        if (counted > 4 * wanted - M_LOW) begin
          if (steps == STEP_LIMIT || band == 31) begin
            ended = 1'b1;
            path_error = 1'b1;
          end else begin
            band++;
            steps++;
            downs++;
          end
        end else begin
          level = 3;
        end
      end else begin
        ended = 1'b1;
        if (counted < 4 * wanted + M_HIGH) begin
          if (steps == STEP_LIMIT || band == 0 || downs > 0) begin
            path_error = 1'b1;
          end else begin
            ended = 1'b0;
            band--;
            steps++;
            ups++;
          end
        end
      end
    end
    if (!ended || window != check_windows || path != trace || band != code || path_error !== error) begin
      more = ended ? "" : " and more";
      fail($sformatf("%s: check '%s' in %0d windows ended at code %0d error %b; its counts point to '%s'%s, code %0d error %b",
                     label, trace, check_windows, code, error, path, more, band, path_error));
      downs = -1;
      ups = -1;
    end
    if (verbose)
      $display("%s: target %0d half_step %0d search code %0d count %0d, check%s, code %0d error %b",
               label, wanted, half, start_code, count, trace, code, error);
  endtask

  task automatic checked_search(input string label, input int wanted, input int half, input bit bank_stuck,
                                output int downs, output int ups);
    bit  finished;
    real took_ns;
    band_check  = 1'b1;
    freeze_bank = bank_stuck;
    pulse_start(wanted, half);
    wait_done(CHECKED_CYCLES, finished, took_ns);
    downs = -1;
    ups = -1;
    if (!finished) fail($sformatf("%s: no done after %0d cycles", label, CHECKED_CYCLES));
    else           check_checked(label, wanted, half, bank_stuck, downs, ups);
    if (verbose) $display("%s: %.2f us", label, took_ns / 1000.0);
    freeze_bank = 1'b0;
    frozen      = 1'b0;
    band_check  = 1'b0;
  endtask

  // A target for one step of the check, found from the table: the search's code sure, every
  // rounding of the check windows on one path, that path's steps and result as asked. beyond 1
  // asks for a target over the search's count by more than half_step + 1, -1 under it.
  task automatic find_target(input string label, input int half, input bit bank_stuck, input int want_downs,
                             input int want_ups, input bit want_error, input int want_code, input int beyond,
                             output int found);
    int    wanted, offset, middle, sure_code, could_code, mask, path_code, downs, ups;
    bit    path_error, same, fits;
    string path, first;
    found  = -1;
    middle = $rtoi(expected_count(16));
    for (offset = 0; offset < 2048 && found < 0; offset++) begin
      wanted = middle + ((offset % 2) ? -(offset + 1) / 2 : offset / 2);
      if (wanted < 1 || wanted > 1023) continue;
      search_codes(wanted, half, sure_code, could_code);
      if (sure_code != could_code) continue;
      if (beyond > 0 && !(wanted > $ceil(expected_count(sure_code)) + half + 1)) continue;
      if (beyond < 0 && !(wanted + half + 1 < $floor(expected_count(sure_code)))) continue;
      same = 1'b1;
      for (mask = 0; mask < 64 && same; mask++) begin
        check_path(sure_code, wanted, mask, bank_stuck, path, path_code, path_error, downs, ups);
        if (mask == 0) begin
          first = path;
          fits  = downs == want_downs && ups == want_ups && path_error == want_error
                  && (want_code < 0 || path_code == want_code);
        end else if (path != first) begin
          same = 1'b0;
        end
      end
      if (same && fits) found = wanted;
    end
  endtask

  task automatic step_case(input string label, input int half, input bit bank_stuck, input int want_downs,
                           input int want_ups, input bit want_error, input int want_code, input int beyond = 0);
    int wanted, downs, ups, tried;
    // a half_step under 0 asks for the largest from 15 down that gives such a target
    wanted = -1;
    for (tried = (half < 0) ? 15 : half; wanted < 0 && tried >= ((half < 0) ? 0 : half); tried--) begin
      find_target(label, tried, bank_stuck, want_downs, want_ups, want_error, want_code, beyond, wanted);
      if (wanted >= 0) half = tried;
    end
    if (wanted < 0) begin
      fail($sformatf("%s: the table offers no target", label));
      return;
    end
    checked_search(label, wanted, half, bank_stuck, downs, ups);
    if (downs != want_downs || ups != want_ups || error !== want_error)
      fail($sformatf("%s: target %0d, %0d steps down and %0d up, error %b; meant %0d down, %0d up, error %b",
                     label, wanted, downs, ups, error, want_downs, want_ups, want_error));
  endtask

  // A check count on a margin's edge takes no step, one past it steps: the low level's count
  // rounded down onto 4 x target - M_LOW or beyond + 1, the high level's rounded up onto
  // 4 x target + M_HIGH or beyond - 1. The search sees that level, so that it lands there.
  task automatic edge_case(input string label, input int level, input int beyond);
    int  band, candidate, limit, wanted, half, tried, sure_code, could_code, downs, ups;
    real exact;
    wanted = -1;
    if (level == 2) set_levels(2, 2, 3);
    else            set_levels(3, 2, 3);
    for (band = 1; band < 31 && wanted < 0; band++) begin
      exact = check_count(band, level);
      candidate = (level == 2) ? $rtoi($floor(exact)) : $rtoi($ceil(exact));
      limit = (level == 2) ? candidate + M_LOW - beyond : candidate - M_HIGH + beyond;
      if (limit % 4 == 0) begin
        for (tried = 0; tried < 8 && wanted < 0; tried++) begin
          search_codes(limit / 4, tried, sure_code, could_code);
          if (sure_code == band && could_code == band) begin
            wanted = limit / 4;
            half = tried;
          end
        end
      end
    end
    if (wanted < 0) begin
      fail($sformatf("%s: the table offers no target", label));
    end else begin
      round_check = (level == 2) ? -1 : 1;
      checked_search(label, wanted, half, 1'b0, downs, ups);
      round_check = 0;
      limit = (level == 2) ? 4 * wanted - M_LOW + beyond : 4 * wanted + M_HIGH - beyond;
      if (check_windows < level - 1 || check_counts[level - 2] != limit
          || (level == 2 && downs != beyond) || (level == 3 && (downs != 0 || ups != beyond))
          || (beyond == 0 && error !== 1'b0))
        fail($sformatf("%s: target %0d, check%s, %0d steps down, %0d up, error %b",
                       label, wanted, trace, downs, ups, error));
    end
    set_levels(1, 2, 3);
  endtask

  task automatic search_and_check(input string label, input int wanted, input int half);
    bit  finished;
    real took_ns;
    pulse_start(wanted, half);
    wait_done(SEARCH_CYCLES, finished, took_ns);
    if (!finished) fail($sformatf("%s: no done after %0d cycles", label, SEARCH_CYCLES));
    else           check_result(label, wanted, half);
    if (verbose) $display("%s: %.2f us", label, took_ns / 1000.0);
  endtask

  task automatic expect_watchdog(input string label, input int limit_cycles);
    bit  finished;
    real took_ns;
    wait_done(limit_cycles, finished, took_ns);
    if (!finished)
      fail($sformatf("%s: no done within %0d cycles", label, limit_cycles));
    else if (error !== 1'b1)
      fail($sformatf("%s: error %b", label, error));
    if (verbose) $display("%s: done %b error %b after %.2f us", label, done, error, took_ns / 1000.0);
  endtask

  task automatic expect_idle(input string label);
    if (busy !== 1'b0 || done !== 1'b0 || error !== 1'b0 || code !== 5'd0 || count !== 10'd0
        || fast !== 1'b0 || vctrl_sel !== 2'd0)
      fail($sformatf("%s: busy %b done %b error %b code %b count %b fast %b vctrl_sel %b",
                     label, busy, done, error, code, count, fast, vctrl_sel));
  endtask

  // CASES
  task automatic late_start(input string label, input int wanted, input int half);
    bit  finished;
    real took_ns;
    div_on = 1'b0;
    #(2.0 * band_period_ns(31));
    @(posedge clk_ref);
    #1 target = wanted[9:0];
    half_step = half[3:0];
    begin_record(band_check);
    start = 1'b1;
    div_phase_ns = 100.0;
    div_on = 1'b1;
    repeat (2) @(posedge clk_ref);
    #1 start = 1'b0;
    wait_done(SEARCH_CYCLES, finished, took_ns);
    if (!finished) fail($sformatf("%s: no done", label));
    else           check_result(label, wanted, half);
  endtask

  task automatic reset_during_search(input string label, input real after_ns, input int level);
    int downs, ups;
    bit checked;
    checked = level > 1;
    band_check = checked;
    pulse_start(704, 3);
    #(after_ns);
    if (vctrl_sel !== level[1:0] || (checked && dut.window !== 1'b1))
      fail($sformatf("%s: vctrl_sel %0d window %b at the reset", label, vctrl_sel, dut.window));
    rst_n = 1'b0;
    #1 expect_idle({label, ", in reset"});
    #(53.3) rst_n = 1'b1;
    band_check = 1'b0;
    repeat (10) @(posedge clk_ref);
    #1 expect_idle({label, ", after reset"});
    if (checked) checked_search({label, ", next search"}, 640, 2, 1'b0, downs, ups);
    else         search_and_check({label, ", next search"}, 640, 2);
  endtask

  task automatic stopped_in_check(input string label, input int level);
    int  stopped_code, cycle;
    bit  finished;
    real took_ns;
    band_check = 1'b1;
    pulse_start(704, 3);
    for (cycle = 0; cycle < CHECKED_CYCLES && vctrl_sel !== level[1:0]; cycle++) @(posedge clk_ref);
    // into the window: past the settle and 200 cycles more
    repeat (CHECK_SETTLE_CYCLES + 200) @(posedge clk_ref);
    stopped_code = code;
    if (dut.window !== 1'b1) fail($sformatf("%s: not in a check window", label));
    div_on = 1'b0;
    wait_done(CHECK_STOPPED_CYCLES, finished, took_ns);
    if (!finished)
      fail($sformatf("%s: no done within %0d cycles", label, CHECK_STOPPED_CYCLES));
    else if (error !== 1'b1 || code !== stopped_code[4:0])
      fail($sformatf("%s: error %b code %0d, expected error and code %0d", label, error, code, stopped_code));
    if (verbose) $display("%s: done %b error %b code %0d after %.2f us", label, done, error, code, took_ns / 1000.0);
    band_check = 1'b0;
    restart_div(0.9);
  endtask

  task automatic random_search(input int run);
    int  wanted, half, band, downs, ups;
    real low, high;
    restart_div(($urandom % 1000) / 1000.0 * band_period_ns(0));
    repeat ($urandom % 7) @(posedge clk_ref);
    #($urandom % 1000 / 1000.0 * REF_PERIOD_NS);
    low    = expected_count(31);
    high   = expected_count(0);
    wanted = $rtoi(low) + 1 + ($urandom % $rtoi(high - low - 1.0));
    band   = 0;
    while (band < 31 && expected_count(band + 1) >= wanted) band++;
    half   = $rtoi(half_band_step(band));
    search_and_check($sformatf("random run %0d, 5.0 GHz", run), 640, 2);
    search_and_check($sformatf("random run %0d, 5.5 GHz", run), 704, 3);
    search_and_check($sformatf("random run %0d, 6.0 GHz", run), 768, 4);
    search_and_check($sformatf("random run %0d, target %0d", run, wanted), wanted, half);
    checked_search($sformatf("random run %0d, checked, 5.5 GHz", run), 704, 3, 1'b0, downs, ups);
    checked_search($sformatf("random run %0d, checked, target %0d", run, wanted), wanted, half, 1'b0, downs, ups);
  endtask

  initial begin
    int  run, band, low_target, high_target, low_half, high_half, downs, ups, state;
    verbose = $test$plusargs("verbose");
    seed = SEED_FIRST;
    void'($urandom(seed));
    set_levels(1, 2, 3);

    // the expectations assume counts that fall by more than one count a code, and a table whose
    // levels rise from low to high
    for (band = 0; band < 31; band++)
      if (expected_count(band) - expected_count(band + 1) <= 1.0)
        fail($sformatf("table: code %0d to %0d falls by %.2f counts", band, band + 1,
                       expected_count(band) - expected_count(band + 1)));
    for (band = 0; band < 32; band++)
      if (!(check_count(band, 2) < check_count(band, 1) && check_count(band, 1) < check_count(band, 3)))
        fail($sformatf("table: code %0d does not rise from the low to the high level", band));
    low_target  = $rtoi(expected_count(31));
    high_target = $rtoi(expected_count(0) + 1.0);
    low_half    = $rtoi(half_band_step(31));
    high_half   = $rtoi(half_band_step(0));

    // power-up
    restart_div(0.37);
    #(100.0) rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    #1 expect_idle("power-up");
    monitor_on = 1'b1;
    repeat (20) @(posedge clk_ref);
    #1 expect_idle("power-up, before the first start");

    // BAND_CHECK LOW: THE SEARCH AT 0.6 V ALONE
    // planned targets
    search_and_check("5.0 GHz", 640, 2);
    search_and_check("5.5 GHz", 704, 3);
    search_and_check("6.0 GHz", 768, 4);

    // far outside every band
    search_and_check("below every band", low_target - 40, low_half);
    if (code !== 5'd31 || error !== 1'b1) fail($sformatf("below every band: code %0d error %b", code, error));
    search_and_check("above every band", high_target + 40, high_half);
    if (code !== 5'd0 || error !== 1'b1) fail($sformatf("above every band: code %0d error %b", code, error));

    // ends of the range
    search_and_check("lowest band", low_target, low_half);
    search_and_check("just above the lowest band", low_target + low_half + 1, low_half);
    search_and_check("just below the lowest band", low_target - low_half - 2, low_half);
    search_and_check("highest band", high_target, high_half);
    search_and_check("just above the highest band", high_target + high_half + 1, high_half);

    // clk_div stopped before start
    div_on = 1'b0;
    #(2.0 * band_period_ns(31));
    pulse_start(704, 3);
    expect_watchdog("clk_div stopped", STOPPED_CYCLES);
    restart_div(1.1);
    search_and_check("after clk_div stopped", 704, 3);

    // clk_div stopped in the second window
    pulse_start(704, 3);
    #(5000.0);
    div_on = 1'b0;
    expect_watchdog("clk_div stopped in a window", SEARCH_CYCLES);
    restart_div(2.3);
    search_and_check("after clk_div stopped in a window", 704, 3);

    // clk_div starting 100 ns after start; the second target keeps the first trial bit by 2 counts
    late_start("clk_div 100 ns late", 704, 3);
    late_start("clk_div 100 ns late, first bit close", $rtoi(expected_count(16)) + 1, 3);

    // reset during a search
    reset_during_search("reset while settling", 150.0, 1);
    reset_during_search("reset in a window", 9300.0, 1);
    reset_during_search("reset in the last window", 19900.0, 1);

    // BAND_CHECK HIGH
    // planned targets on the table
    checked_search("checked, 5.0 GHz", 640, 2, 1'b0, downs, ups);
    checked_search("checked, 5.5 GHz", 704, 3, 1'b0, downs, ups);
    checked_search("checked, 6.0 GHz", 768, 4, 1'b0, downs, ups);

    // target under the band at the low level: tuning flat below 0.6 V, so that the search sees
    // the band's low end
    set_levels(2, 2, 3);
    step_case("under the band at the low level, one step down", 0, 1'b0, 1, 0, 1'b0, -1);
    // twice and more: the bank stuck after the search
    step_case("under the band at the low level, bank stuck: step limit", 0, 1'b1, STEP_LIMIT, 0, 1'b1, -1);
    // the target between two bands: tuning flat, the control line stuck at the low level
    set_levels(2, 2, 2);
    step_case("between two bands: error after a step down", 0, 1'b0, 1, 0, 1'b1, -1);

    // target over the band at the high level: a half_step that keeps bits too long
    set_levels(1, 2, 3);
    step_case("over the band at the high level, one step up", -1, 1'b0, 0, 1, 1'b0, -1);
    // tuning flat above 0.6 V: two steps up
    set_levels(3, 2, 3);
    step_case("over the band at the high level, two steps up", -1, 1'b0, 0, 2, 1'b0, -1);
    set_levels(1, 2, 3);
    step_case("over the band at the high level, bank stuck: step limit", -1, 1'b1, 0, STEP_LIMIT, 1'b1, -1);

    // limits
    step_case("code 0, over the band at the high level: error", 0, 1'b0, 0, 0, 1'b1, 0);
    step_case("code 0, over the 0.6 V count, inside at the high level", 0, 1'b0, 0, 0, 1'b0, 0, 1);
    step_case("code 31, under the band at the low level: error", 0, 1'b0, 0, 0, 1'b1, 31);
    step_case("code 31, under the 0.6 V count, inside at the low level", 0, 1'b0, 0, 0, 1'b0, 31, -1);
    // one step down onto code 31 and one up onto code 0
    set_levels(2, 2, 3);
    step_case("one step down onto code 31", 0, 1'b0, 1, 0, 1'b0, 31);
    set_levels(3, 2, 3);
    step_case("one step up onto code 0", -1, 1'b0, 0, 1, 1'b0, 0);
    set_levels(1, 2, 3);

    // a check count on a margin's edge, and one past it
    edge_case("low-level count at 4 x target - M_LOW: no step", 2, 0);
    edge_case("low-level count at 4 x target - M_LOW + 1: one step down", 2, 1);
    edge_case("high-level count at 4 x target + M_HIGH: no step", 3, 0);
    edge_case("high-level count at 4 x target + M_HIGH - 1: one step up", 3, 1);

    // clk_div stopped in a check window, at each level
    stopped_in_check("clk_div stopped in a low-level check window", 2);
    checked_search("after clk_div stopped in a check window", 704, 3, 1'b0, downs, ups);
    stopped_in_check("clk_div stopped in a high-level check window", 3);
    checked_search("after clk_div stopped in a high-level window", 704, 3, 1'b0, downs, ups);

    // reset during the check
    reset_during_search("reset in a low-level check window", 26000.0, 2);
    reset_during_search("reset in a high-level check window", 44000.0, 3);

    // band_check low again gives the search alone
    search_and_check("band_check low after checked searches", 704, 3);

    // random phase of clk_div
    for (run = 0; run < SEED_RUNS; run++) begin
      seed = SEED_FIRST + 7919 * (run + 1);
      void'($urandom(seed));
      random_search(run);
    end

    repeat (20) @(posedge clk_ref);
    #1 if (busy !== 1'b0 || fast !== 1'b0 || vctrl_sel !== 2'd0)
      fail($sformatf("after the last search: busy %b fast %b vctrl_sel %0d", busy, fast, vctrl_sel));
    for (state = 0; state < 5; state++)
      if (state_samples[state] == 0) fail($sformatf("state %0d never sampled", state));
    if (verbose)
      for (state = 0; state < 5; state++) $display("state %0d: %0d samples", state, state_samples[state]);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(BENCH_LIMIT_NS);
    fail("bench time limit");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
