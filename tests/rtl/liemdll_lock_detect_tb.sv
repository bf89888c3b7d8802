`timescale 1ps / 1ps

module liemdll_lock_detect_tb;

  localparam int Period = 4000;
  localparam logic [3:0] Tracking = 4'd11;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        tracking = 1'b0;
  logic        early = 1'b0;
  logic        miss = 1'b0;
  logic [3:0]  gain = Tracking;
  logic [6:0]  integer_code = 7'd60;
  logic        count_done = 1'b0;
  logic [13:0] count = '0;
  logic        measure;
  logic        lock;
  logic        loss;
  int          failures = 0;
  int          checks = 0;
  int          losses = 0;
  int          measures = 0;

  always #(Period / 2) clk = !clk;

  liemdll_lock_detect lock_detect (.*);

  always @(negedge clk)
    if (loss) losses++;

  always @(posedge clk)
    if (measure) measures++;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Every task starts and ends just after a falling edge. A decision is taken at the rising edge between.
  task automatic decision(input bit is_early, input bit is_miss);
    early = is_early;
    miss = is_miss;
    @(negedge clk);
    #1;
  endtask

  // alternating decisions, as in lock
  task automatic alternate(input int decisions);
    for (int i = 0; i < decisions; i++)
      decision(i % 2 == 0, 1'b0);
  endtask

  // a fresh start of tracking
  task automatic restart(input logic [3:0] at_gain);
    tracking = 1'b0;
    gain = at_gain;
    integer_code = 7'd60;
    miss = 1'b0;
    repeat (3) @(negedge clk);
    #1;
    tracking = 1'b1;
    losses = 0;
  endtask

  // a counting window that ends with the given count
  task automatic window_ends(input int value);
    count = 14'(value);
    count_done = 1'b1;
    @(negedge clk);
    #1;
    count_done = 1'b0;
    @(negedge clk);
    #1;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #(Period) rst_n = 1'b1;
    @(negedge clk);
    #1;

    // lock after 16 clean decisions at the tracking gain
    restart(Tracking);
    alternate(15);
    check(!lock, "no lock after 15 decisions");
    alternate(1);
    check(lock, "lock after 16 decisions");
    decision(1'b0, 1'b1);
    check(lock && losses == 0, "one miss neither unlocks nor loses lock");

    // no lock above the tracking gain
    restart(Tracking - 4'd1);
    alternate(40);
    check(!lock && losses == 0, "no lock one index above the tracking gain");

    // a miss restarts the count of clean decisions
    restart(Tracking);
    alternate(10);
    decision(1'b1, 1'b1);
    alternate(15);
    check(!lock, "no lock 15 decisions after a miss");
    alternate(1);
    check(lock, "lock 16 decisions after a miss");

    // four misses in 16 cycles lose lock, four in 17 do not
    restart(Tracking);
    alternate(20);
    decision(1'b0, 1'b1);
    alternate(4);
    decision(1'b0, 1'b1);
    alternate(4);
    decision(1'b0, 1'b1);
    alternate(5);
    decision(1'b0, 1'b1);
    check(losses == 0 && lock, "four misses over 17 cycles keep lock");
    alternate(3);
    decision(1'b0, 1'b1);
    check(losses == 1, $sformatf("four misses in 16 cycles lose lock (%0d)", losses));
    check(!lock, "lock falls with a loss");

    // blanked above the tracking gain
    restart(Tracking - 4'd1);
    repeat (8) decision(1'b0, 1'b1);
    check(losses == 0, "misses blanked one index above the tracking gain");

    // 128 equal decisions lose lock, 127 do not
    restart(Tracking);
    alternate(4);
    repeat (127) decision(1'b1, 1'b0);
    check(losses == 0, "127 equal decisions keep lock");
    repeat (127) decision(1'b0, 1'b0);
    check(losses == 0, "127 late decisions keep lock");
    decision(1'b0, 1'b0);
    check(losses == 1, "128 late decisions lose lock");
    restart(Tracking);
    repeat (128) decision(1'b1, 1'b0);
    check(losses == 1, "128 early decisions lose lock");
    restart(4'd7);
    repeat (300) decision(1'b1, 1'b0);
    check(losses == 0, "the run length is blanked at gain index 7");

    // a railed integer code loses lock at any gain
    restart(4'd3);
    alternate(4);
    integer_code = 7'd0;
    decision(1'b0, 1'b0);
    check(losses >= 1, "code 0 loses lock");
    restart(Tracking);
    alternate(4);
    integer_code = 7'd127;
    decision(1'b0, 1'b0);
    check(losses >= 1, "code 127 loses lock");
    restart(Tracking);
    integer_code = 7'd1;
    alternate(4);
    integer_code = 7'd126;
    alternate(20);
    check(losses == 0 && lock, "codes 1 and 126 keep lock");

    // the divider count: 255 to 257 agree with N, 254 and 258 do not
    restart(Tracking);
    measures = 0;
    alternate(2);
    check(measures == 1, $sformatf("one window started (%0d)", measures));
    for (int value = 255; value <= 257; value++) begin
      window_ends(value);
      alternate(2);
    end
    check(losses == 0, "counts 255 to 257 keep lock");
    check(measures == 4, $sformatf("a new window after each (%0d)", measures));
    window_ends(254);
    check(losses == 1, "count 254 loses lock");
    alternate(2);
    window_ends(258);
    check(losses == 2, "count 258 loses lock");

    // nothing while not tracking
    tracking = 1'b0;
    losses = 0;
    measures = 0;
    integer_code = 7'd0;
    repeat (4) decision(1'b0, 1'b1);
    window_ends(3);
    check(losses == 0 && measures == 0 && !lock, "no loss, window or lock while not tracking");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
