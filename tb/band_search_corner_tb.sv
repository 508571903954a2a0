// Band search on one corner's band table, with every window's count rounded each way the clk_div phase allows.
`timescale 1ns / 1fs

module band_search_corner_tb;

  `include `BAND_TABLE

  // TIMING
  localparam real REF_PERIOD_NS = 8.0;
  localparam real WINDOW_NS     = 512 * REF_PERIOD_NS;
  localparam real BANK_DELAY_NS = 20.0;      // bank switch, rppd and divider latency
  localparam int  SEARCH_CYCLES = 5000;
  localparam int  WINDOWS       = 6;         // five trials and the check at code 0
  localparam int  TARGETS       = 3;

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
  // It runs at the table's period for the code that the bank has taken. When a window opens,
  // it restarts with the phase that makes the window hold the whole periods rounded down, or
  // up, as the pattern's bit for that window asks.
  logic [4:0] code_tank = '0;
  int         pattern   = 0;
  int         opened    = 0;
  int         wanted [WINDOWS];
  int         misses    = 0;

  always @(code) code_tank <= #(BANK_DELAY_NS) code;

  initial forever begin
    real period, periods, share, delay;
    fork : running
      forever begin
        clk_div = 1'b1;
        #(band_period_ns(code_tank) / 2.0);
        clk_div = 1'b0;
        #(band_period_ns(code_tank) / 2.0);
      end
      @(posedge dut.window);
    join_any
    disable running;
    clk_div = 1'b0;
    period  = band_period_ns(code_tank);
    periods = WINDOW_NS / period;
    share   = periods - $floor(periods);
    if (opened < WINDOWS && pattern[opened] && share > 0.0) begin
      delay = share * period / 2.0;
      wanted[opened] = $rtoi($floor(periods)) + 1;
    end else begin
      delay = (share + 1.0) * period / 2.0;
      wanted[opened < WINDOWS ? opened : WINDOWS - 1] = $rtoi($floor(periods));
    end
    opened++;
    #(delay);
  end

  // each decision must see the count that its window was set to round to
  always @(posedge clk_ref)
    if (dut.state == 3'd4 && opened > 0 && opened <= WINDOWS && dut.measured != wanted[opened - 1]) begin
      misses++;
      $display("rounding miss: window %0d counted %0d, set for %0d", opened - 1, dut.measured, wanted[opened - 1]);
    end

  // SEARCHES
  // 5.0, 5.5 and 6.0 GHz, each with its half_step from the design notes' table
  function automatic int target_count(input int index);
    return (index == 0) ? 640 : (index == 1) ? 704 : 768;
  endfunction

  function automatic int target_half(input int index);
    return (index == 0) ? 1 : (index == 1) ? 2 : 3;
  endfunction

  task automatic search(input int wanted_count, input int half);
    int cycle;
    opened = 0;
    @(posedge clk_ref);
    #1 target = wanted_count[9:0];
    half_step = half[3:0];
    start = 1'b1;
    repeat (2) @(posedge clk_ref);
    #1 start = 1'b0;
    for (cycle = 0; cycle < SEARCH_CYCLES && !(done === 1'b1 && busy === 1'b0); cycle++)
      @(posedge clk_ref);
    if (done !== 1'b1)
      $display("search target=%0d half=%0d pattern=%0d unfinished", wanted_count, half, pattern);
    else
      $display("search target=%0d half=%0d pattern=%0d code=%0d count=%0d error=%0d",
               wanted_count, half, pattern, code, count, error);
  endtask

  initial begin
    int index;
    #(100.0) rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    for (index = 0; index < TARGETS; index++)
      for (pattern = 0; pattern < (1 << WINDOWS); pattern++)
        search(target_count(index), target_half(index));
    $display("rounding_misses = %0d", misses);
    $finish;
  end

endmodule
