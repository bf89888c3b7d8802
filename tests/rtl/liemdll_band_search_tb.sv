`timescale 1ps / 1fs

module liemdll_band_search_tb;

  localparam int  Period = 4000;
  localparam real CodeGain = 0.0017;
  localparam int  Scenarios = 11;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        div_out = 1'b0;
  logic        active = 1'b0;
  logic        start = 1'b0;
  logic        count_done;
  logic [13:0] count;
  logic        measure;
  logic [2:0]  band;
  logic [6:0]  code;
  logic        done;
  logic        failed;
  int          failures = 0;
  int          checks = 0;
  int          windows = 0;

  always #(Period / 2) clk = !clk;

  liemdll_band_search band_search (.*);

  liemdll_divider_counter counter (.clk, .rst_n, .div_out, .start(measure), .long_window(1'b1), .done(count_done),
                                   .count);

  always @(posedge clk)
    if (measure) windows++;

  // Stub ring: div_out against the reference is exp(CodeGain (code - lock_code)) band_ratio^(lock_band - band),
  // so the ring is exactly on target at lock_code in lock_band.
  real band_ratio = 1.17;
  int  lock_band = 3;
  real lock_code = 80.0;

  function automatic real ratio(input int at_band, input int at_code);
    return $exp(CodeGain * (at_code - lock_code)) * band_ratio ** (lock_band - at_band);
  endfunction

  always begin
    #(Period / ratio(band, code) / 2) div_out = !div_out;
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Each case: band ratio, band and code of the target, then the band and code expected or -1 for a failure.
  // Where the bands overlap at the target the search keeps the slower one, so the low-code cases widen the
  // band ratio to put the target out of reach of the next band.
  real scenario_ratio[Scenarios] = '{1.17, 1.17, 1.17, 1.23, 1.23, 1.23, 1.17, 1.17, 1.17, 1.35, 1.17};
  int  scenario_band[Scenarios] = '{3, 0, 7, 5, 2, 4, 0, 0, 0, 4, 7};
  int  scenario_code[Scenarios] = '{80, 95, 20, 1, 0, 100, 102, 126, 140, 135, -5};
  int  expected_band[Scenarios] = '{3, 0, 7, 5, 2, 4, 0, -1, -1, -1, -1};
  int  expected_code[Scenarios] = '{81, 96, 21, 2, 1, 101, 103, -1, -1, -1, -1};
  string scenario_name[Scenarios] = '{"mid band", "fastest band", "slowest band", "code 2", "code 1",
                                      "code 0 still fast, one band slower", "no band fast at the trial code",
                                      "only the top code fast", "no band reaches", "gap between bands",
                                      "slowest band too fast at code 0"};

  initial begin
    int finished;
    bit found;

    #1 rst_n = 1'b0;
    #(Period) rst_n = 1'b1;

    for (int i = 0; i < Scenarios; i++) begin
      band_ratio = scenario_ratio[i];
      lock_band = scenario_band[i];
      lock_code = scenario_code[i];
      windows = 0;
      @(negedge clk);
      active = 1'b1;
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      finished = 0;
      while (finished == 0) begin
        @(posedge clk);
        #1;
        if (done) finished = 1;
        if (failed) finished = -1;
      end
      found = finished == 1;
      if (expected_band[i] < 0) begin
        check(!found, $sformatf("%s: failure expected, found band %0d code %0d", scenario_name[i], band, code));
      end else begin
        check(found && band == 3'(expected_band[i]) && code == 7'(expected_code[i]),
              $sformatf("%s: band %0d code %0d found %b, expected band %0d code %0d", scenario_name[i], band, code,
                        found, expected_band[i], expected_code[i]));
        check(ratio(band, code) > 1.0 && ratio(band, code) < 1.005,
              $sformatf("%s: %.4f of the target", scenario_name[i], ratio(band, code)));
      end
      check(windows <= 19, $sformatf("%s: %0d counting windows", scenario_name[i], windows));
      $display("%s: %s band %0d code %0d after %0d windows", scenario_name[i], found ? "found" : "failed",
               band, code, windows);
      @(negedge clk);
      active = 1'b0;
      repeat (4) @(negedge clk);
    end

    // leaving calibration stops the search
    @(negedge clk);
    active = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (100) @(negedge clk);
    active = 1'b0;
    windows = 0;
    repeat (5000) @(negedge clk);
    check(windows == 0 && !done && !failed, "no window and no result after the search is stopped");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // done and failed are single pulses
  always @(posedge clk)
    if (done && failed) begin
      failures++;
      $display("FAIL at %0t ps: done and failed together", $time);
    end

endmodule
