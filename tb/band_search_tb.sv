`timescale 1ns / 1fs

module band_search_tb;

  // the model's band table at tt (tb/band_table_model_tt.svh), or another that the bench is given
  `include `BAND_TABLE

  // TIMING
  localparam real REF_PERIOD_NS   = 8.0;
  localparam real WINDOW_NS       = 512 * REF_PERIOD_NS;
  localparam real BANK_DELAY_NS   = 20.0;      // bank switch, rppd and divider latency
  localparam int  SEARCH_CYCLES   = 5000;      // 40 us; a search takes about 2800
  localparam int  STOPPED_CYCLES  = 620;       // settle 32, window 512, watchdog 64, margin 12
  localparam int  SEED_FIRST      = 1013;
  localparam int  SEED_RUNS       = 6;
  localparam real BENCH_LIMIT_NS  = 3.0e6;

  // DEVICE UNDER TEST
  logic       clk_ref   = 1'b0;
  logic       rst_n     = 1'b0;
  logic       start     = 1'b0;
  logic [9:0] target    = '0;
  logic [3:0] half_step = '0;
  logic       clk_div   = 1'b0;
  wire  [4:0] code;
  wire        busy;
  wire        done;
  wire        error;
  wire  [9:0] count;

  band_search dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .target(target), .half_step(half_step),
    .clk_div(clk_div), .code(code), .busy(busy), .done(done), .error(error), .count(count)
  );

  always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

  // DIVIDED VCO CLOCK
  // The tank follows the code after the bank delay; the period comes from the table.
  logic [4:0] code_tank    = '0;
  bit         div_on       = 1'b0;
  real        div_phase_ns = 0.0;

  always @(code) code_tank <= #(BANK_DELAY_NS) code;

  always begin
    wait (div_on);
    #(div_phase_ns);
    while (div_on) begin
      clk_div = 1'b1;
      #(band_period_ns(code_tank) / 2.0);
      clk_div = 1'b0;
      #(band_period_ns(code_tank) / 2.0);
    end
  end

  // CHECKS
  int  failures = 0;
  bit  verbose;
  int  seed;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  function automatic real expected_count(input int band);
    return WINDOW_NS / band_period_ns(band);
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
    return (^{code, busy, done, error, count}) !== 1'bx;
  endfunction

  task automatic restart_div(input real phase_ns);
    div_on = 1'b0;
    #(2.0 * band_period_ns(31));
    div_phase_ns = phase_ns;
    div_on = 1'b1;
  endtask

  task automatic pulse_start(input int wanted, input int half);
    @(posedge clk_ref);
    #1 target = wanted[9:0];
    half_step = half[3:0];
    start = 1'b1;
    repeat (2) @(posedge clk_ref);
    #1 start = 1'b0;
    if (busy !== 1'b1 || done !== 1'b0)
      fail($sformatf("target %0d: busy %b done %b after start", wanted, busy, done));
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

  // expectation from the table, independent of the search
  task automatic check_result(input string label, input int wanted, input int half);
    int  threshold, sure_code, could_code, band, count_low, count_high;
    real table_count;
    bit  error_low, error_high;
    if (!outputs_known()) begin
      fail($sformatf("%s: unknown output code %b count %b error %b", label, code, count, error));
      return;
    end
    threshold  = wanted - half;
    sure_code  = 0;
    could_code = 0;
    for (band = 0; band < 32; band++) begin
      if (expected_count(band) >= threshold) sure_code = band;
      if (expected_count(band) > threshold - 1) could_code = band;
    end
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
    if (busy !== 1'b0 || done !== 1'b0 || error !== 1'b0 || code !== 5'd0 || count !== 10'd0)
      fail($sformatf("%s: busy %b done %b error %b code %b count %b", label, busy, done, error, code, count));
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
    start = 1'b1;
    div_phase_ns = 100.0;
    div_on = 1'b1;
    repeat (2) @(posedge clk_ref);
    #1 start = 1'b0;
    wait_done(SEARCH_CYCLES, finished, took_ns);
    if (!finished) fail($sformatf("%s: no done", label));
    else           check_result(label, wanted, half);
  endtask

  task automatic reset_during_search(input string label, input real after_ns);
    pulse_start(704, 3);
    #(after_ns);
    rst_n = 1'b0;
    #1 expect_idle({label, ", in reset"});
    #(53.3) rst_n = 1'b1;
    repeat (10) @(posedge clk_ref);
    #1 expect_idle({label, ", after reset"});
    search_and_check({label, ", next search"}, 640, 2);
  endtask

  task automatic random_search(input int run);
    int  wanted, half, band;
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
  endtask

  initial begin
    int  run, band, low_target, high_target, low_half, high_half;
    verbose = $test$plusargs("verbose");
    seed = SEED_FIRST;
    void'($urandom(seed));

    // the expectations assume counts that fall by more than one count a code
    for (band = 0; band < 31; band++)
      if (expected_count(band) - expected_count(band + 1) <= 1.0)
        fail($sformatf("table: code %0d to %0d falls by %.2f counts", band, band + 1,
                       expected_count(band) - expected_count(band + 1)));
    low_target  = $rtoi(expected_count(31));
    high_target = $rtoi(expected_count(0) + 1.0);
    low_half    = $rtoi(half_band_step(31));
    high_half   = $rtoi(half_band_step(0));

    // power-up
    restart_div(0.37);
    #(100.0) rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    #1 expect_idle("power-up");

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
    reset_during_search("reset while settling", 150.0);
    reset_during_search("reset in a window", 9300.0);
    reset_during_search("reset in the last window", 19900.0);

    // random phase of clk_div
    for (run = 0; run < SEED_RUNS; run++) begin
      seed = SEED_FIRST + 7919 * (run + 1);
      void'($urandom(seed));
      random_search(run);
    end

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
