`timescale 1ns / 1fs

module band_search_reset_tb;

  // TIMING
  localparam real REF_PERIOD_NS = 8.0;
  localparam real DIV_PERIOD_NS = 5.7;       // about 5.6 GHz / 32
  localparam int  IDLE_CYCLES   = 100;
  localparam int  SEARCH_CYCLES = 3000;      // one whole search
  // a whole search at code 0 and the check at both levels, about 7700
  localparam int  CHECKED_CYCLES = 9000;
  localparam int  INTO_CHECK_CYCLES = 3300;  // five search windows, 2750, and into the low check window

  // DEVICE UNDER TEST
  logic       clk_ref   = 1'bx;
  logic       rst_n     = 1'bx;
  logic       start     = 1'bx;
  logic       band_check = 1'bx;
  logic [9:0] target    = 'x;
  logic [3:0] half_step = 'x;
  logic       clk_div   = 1'bx;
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

  bit clocks_on = 1'b0;

  always begin
    wait (clocks_on);
    clk_ref = 1'b0;
    while (clocks_on) #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;
  end

  always begin
    wait (clocks_on);
    #(1.3) clk_div = 1'b0;
    while (clocks_on) #(DIV_PERIOD_NS / 2.0) clk_div = ~clk_div;
  end

  // CHECKS
  int unknown_outputs = 0;
  int samples = 0;

  // one count per output that is not 0 or 1; reduction xor turns any x or z bit into x
  task automatic sample(input string phase);
    int unknown;
    unknown = ((^code)  === 1'bx) + ((^busy)  === 1'bx) + ((^done) === 1'bx)
            + ((^error) === 1'bx) + ((^count) === 1'bx) + ((^vctrl_sel) === 1'bx) + ((^fast) === 1'bx);
    samples++;
    if (unknown != 0)
      $display("UNKNOWN at %0.1f ns, %s: code %b busy %b done %b error %b count %b vctrl_sel %b fast %b",
               $realtime, phase, code, busy, done, error, count, vctrl_sel, fast);
    unknown_outputs += unknown;
  endtask

  task automatic inputs_unknown();
    start      = 1'bx;
    band_check = 1'bx;
    target     = 'x;
    half_step  = 'x;
  endtask

  task automatic inputs_zero();
    start      = 1'b0;
    band_check = 1'b0;
    target     = '0;
    half_step  = '0;
  endtask

  task automatic run_cycles(input int cycles, input string phase);
    repeat (cycles) begin
      #(REF_PERIOD_NS);
      sample(phase);
    end
  endtask

  initial begin
    // reset with clocks and inputs unknown
    #1 rst_n = 1'b0;
    #1 sample("reset, clocks unknown");

    // clocks running, inputs unknown, reset held
    clocks_on = 1'b1;
    run_cycles(IDLE_CYCLES, "reset, inputs unknown");

    // release with inputs at 0
    inputs_zero();
    #(0.7) rst_n = 1'b1;
    run_cycles(IDLE_CYCLES, "released");

    // a search, then reset in it with inputs unknown
    target    = 10'd704;
    half_step = 4'd3;
    start     = 1'b1;
    run_cycles(3, "start");
    start     = 1'b0;
    run_cycles(SEARCH_CYCLES / 2, "search");
    inputs_unknown();
    #(2.9) rst_n = 1'b0;
    #1 sample("reset in a search");
    run_cycles(IDLE_CYCLES, "reset in a search, inputs unknown");
    inputs_zero();
    rst_n = 1'b1;
    run_cycles(IDLE_CYCLES, "released after a search");

    // a search with the check, then reset in the check window with inputs unknown
    band_check = 1'b1;
    target     = 10'd704;
    half_step  = 4'd3;
    start      = 1'b1;
    run_cycles(3, "start, band_check");
    start      = 1'b0;
    run_cycles(INTO_CHECK_CYCLES, "search and check");
    if (vctrl_sel !== 2'd2) begin
      $display("UNKNOWN at %0.1f ns: vctrl_sel %b, not in the check, counted as unknown", $realtime, vctrl_sel);
      unknown_outputs++;
    end
    inputs_unknown();
    #(2.9) rst_n = 1'b0;
    #1 sample("reset in a check");
    run_cycles(IDLE_CYCLES, "reset in a check, inputs unknown");
    inputs_zero();
    rst_n = 1'b1;
    run_cycles(IDLE_CYCLES, "released after a check");

    // reset with inputs at 0, clocks stopped
    clocks_on = 1'b0;
    #(2.0 * REF_PERIOD_NS) rst_n = 1'b0;
    #1 sample("reset, clocks stopped");
    clocks_on = 1'b1;
    run_cycles(IDLE_CYCLES, "reset, inputs 0");
    rst_n = 1'b1;
    run_cycles(IDLE_CYCLES, "released, inputs 0");

    // a whole search after reset
    target    = 10'd640;
    half_step = 4'd2;
    start     = 1'b1;
    run_cycles(3, "start");
    start     = 1'b0;
    run_cycles(SEARCH_CYCLES, "whole search");
    if (done !== 1'b1) begin
      $display("UNKNOWN at %0.1f ns: done %b after a whole search, counted as unknown", $realtime, done);
      unknown_outputs++;
    end

    // a whole search with the check at both levels: the constant clk_div (718 counts) is under
    // the target by more than the low margin (8 check counts), so the search ends at code 0 and
    // the check at its high level
    band_check = 1'b1;
    target     = 10'd722;
    half_step  = 4'd0;
    start      = 1'b1;
    run_cycles(3, "start, band_check");
    start      = 1'b0;
    run_cycles(CHECKED_CYCLES, "whole search and check");
    if (done !== 1'b1 || vctrl_sel !== 2'd0 || fast !== 1'b0) begin
      $display("UNKNOWN at %0.1f ns: done %b vctrl_sel %b fast %b after a whole check, counted as unknown",
               $realtime, done, vctrl_sel, fast);
      unknown_outputs++;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
