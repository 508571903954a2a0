// Band search with the band check on one corner's band table, with every window's count rounded
// each way the clk_div phase allows. Targets and half_steps come in as plusargs:
// +targets=N +target0=640 +half0=1 ... +target<N-1>=T +half<N-1>=H
`timescale 1ns / 1fs

module band_search_corner_tb;

  `include `BAND_TABLE

  // TIMING
  localparam real REF_PERIOD_NS   = 8.0;
  localparam real WINDOW_NS       = 512 * REF_PERIOD_NS;
  localparam real CHECK_WINDOW_NS = 2048 * REF_PERIOD_NS;
  localparam real BANK_DELAY_NS   = 20.0;    // bank switch, rppd and divider latency
  localparam real VCTRL_DELAY_NS  = 400.0;   // the loop slewing vctrl onto a held level
  localparam int  CHECKED_CYCLES  = 16580;   // six search and six check windows
  localparam int  SEARCH_WINDOWS  = 6;       // five trials and the window at code 0
  // 64 search roundings x 4 check roundings; the sixth search window's bit only where the search
  // opens that window (at code 0), as elsewhere it repeats the search without it
  localparam int  PATTERNS        = 256;
  localparam int  MAX_TARGETS     = 8;
  localparam int  WINDOWS         = 16;      // at most 12: six search and six check windows

  // DEVICE UNDER TEST
  logic       clk_ref   = 1'b0;
  logic       rst_n     = 1'b0;
  logic       start     = 1'b0;
  logic [9:0] target    = '0;
  logic [3:0] half_step = '0;
  logic       clk_div   = 1'b0;
  wire  [4:0] code;
  wire  [1:0] vctrl_sel;
  wire        fast;
  wire        busy;
  wire        done;
  wire        error;
  wire  [9:0] count;

  band_search dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .band_check(1'b1), .target(target),
    .half_step(half_step), .clk_div(clk_div), .code(code), .vctrl_sel(vctrl_sel), .fast(fast),
    .busy(busy), .done(done), .error(error), .count(count)
  );

  always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

  // DIVIDED VCO CLOCK
  // It runs at the table's period for the code that the bank has taken and the level that the
  // loop holds (the loop itself, vctrl_sel 0, left at 0.6 V). When a window opens, it restarts
  // with the phase that makes the window hold the whole periods rounded down, or up. A search
  // window takes its bit of the pattern's low six; a check window rounds by the pattern's check
  // scheme (bits 6 and 7): 0 every check window down, 1 every one up, 2 the low level up and the
  // high level down, 3 the reverse.
  logic [4:0] code_tank = '0;
  int         sel_tank  = 0;
  int         pattern   = 0;
  int         opened    = 0;
  int         searched  = 0;
  int         wanted [WINDOWS];
  int         misses    = 0;

  always @(code) code_tank <= #(BANK_DELAY_NS) code;
  always @(vctrl_sel) sel_tank <= #(VCTRL_DELAY_NS) vctrl_sel;

  function automatic real tank_period(input int band, input int sel);
    return band_period_at_ns(band, (sel == 0) ? 1 : sel);
  endfunction

  function automatic bit rounds_up(input int sel);
    int scheme;
    scheme = pattern >> SEARCH_WINDOWS;
    if (sel == 1) return searched < SEARCH_WINDOWS && pattern[searched];
    if (scheme == 0) return 1'b0;
    if (scheme == 1) return 1'b1;
    return (scheme == 2) == (sel == 2);
  endfunction

  initial forever begin
    real period, periods, share, delay, length;
    bit  up;
    fork : running
      forever begin
        clk_div = 1'b1;
        #(tank_period(code_tank, sel_tank) / 2.0);
        clk_div = 1'b0;
        #(tank_period(code_tank, sel_tank) / 2.0);
      end
      @(posedge dut.window);
    join_any
    disable running;
    clk_div = 1'b0;
    length  = (vctrl_sel == 2'd1) ? WINDOW_NS : CHECK_WINDOW_NS;
    period  = tank_period(code_tank, sel_tank);
    periods = length / period;
    share   = periods - $floor(periods);
    up      = rounds_up(vctrl_sel);
    if (vctrl_sel == 2'd1) searched++;
    if (up && share > 0.0) begin
      delay = share * period / 2.0;
      wanted[opened < WINDOWS ? opened : WINDOWS - 1] = $rtoi($floor(periods)) + 1;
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
      $display("rounding miss: pattern %0d window %0d counted %0d, set for %0d",
               pattern, opened - 1, dut.measured, wanted[opened - 1]);
    end

  // SEARCHES
  int search_opened [PATTERNS];

  task automatic search(input int wanted_count, input int half);
    int cycle;
    opened   = 0;
    searched = 0;
    @(posedge clk_ref);
    #1 target = wanted_count[9:0];
    half_step = half[3:0];
    start = 1'b1;
    repeat (2) @(posedge clk_ref);
    #1 start = 1'b0;
    for (cycle = 0; cycle < CHECKED_CYCLES && !(done === 1'b1 && busy === 1'b0); cycle++)
      @(posedge clk_ref);
    search_opened[pattern] = searched;
    if (done !== 1'b1)
      $display("search target=%0d half=%0d pattern=%0d unfinished", wanted_count, half, pattern);
    else
      $display("search target=%0d half=%0d pattern=%0d code=%0d count=%0d error=%0d",
               wanted_count, half, pattern, code, count, error);
  endtask

  initial begin
    int    index, targets, value;
    int    target_count [MAX_TARGETS];
    int    target_half [MAX_TARGETS];
    bit    given;
    string name;
    given = $value$plusargs("targets=%d", targets) && targets >= 1 && targets <= MAX_TARGETS;
    for (index = 0; given && index < targets; index++) begin
      name = $sformatf("target%0d=%%d", index);
      given = $value$plusargs(name, value) && value >= 1 && value <= 1023;
      target_count[index] = value;
      name = $sformatf("half%0d=%%d", index);
      given = given && $value$plusargs(name, value) && value >= 0 && value <= 15;
      target_half[index] = value;
    end
    if (!given) begin
      $display("search: plusargs +targets=N (1 to %0d) and +target<i>, +half<i> for each are needed", MAX_TARGETS);
      $finish;
    end

    #(100.0) rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    for (index = 0; index < targets; index++)
      for (pattern = 0; pattern < PATTERNS; pattern++)
        if (!pattern[SEARCH_WINDOWS - 1] || search_opened[pattern - (1 << (SEARCH_WINDOWS - 1))] == SEARCH_WINDOWS)
          search(target_count[index], target_half[index]);
    $display("rounding_misses = %0d", misses);
    $finish;
  end

endmodule
