`timescale 1ps / 1fs

module liemdll_band_search_tb;

  localparam int  Period = 4000;
  localparam int  Scenarios = 15;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        div_out = 1'b0;
  logic        active = 1'b0;
  logic        start = 1'b0;
  logic        count_done;
  logic [13:0] count;
  logic        measure;
  logic [2:0]  band;
  logic [14:0] code;
  logic        dither;
  logic [6:0]  dac_code;
  logic        done;
  logic        failed;
  int          failures = 0;
  int          checks = 0;
  int          windows = 0;

  always #(Period / 2) clk = !clk;

  liemdll_band_search band_search (.*);

  liemdll_divider_counter counter (.clk, .rst_n, .div_out, .start(measure), .long_window(1'b1), .done(count_done),
                                   .count);

  liemdll_dsm modulator (.clk, .rst_n, .enable(dither), .code, .dac_code, .changing());

  always @(posedge clk)
    if (measure) windows++;

  // Stub ring on the DAC code: div_out against the reference is
  // exp(code_gain (code - lock_code)) band_ratio^(lock_band - band), so the ring is exactly on target at
  // lock_code in lock_band.
  real code_gain = 0.0017;
  real band_ratio = 1.17;
  int  lock_band = 3;
  real lock_code = 80.0;

  function automatic real ratio(input int at_band, input real at_code);
    return $exp(code_gain * (at_code - lock_code)) * band_ratio ** (lock_band - at_band);
  endfunction

  int  toggles = 0;
  real last_toggle = 0.0;

  always begin
    #(Period / ratio(band, real'(dac_code)) / 2) div_out = !div_out;
    toggles++;
    last_toggle = $realtime;
  end

  // the search's code, with its fraction, and the DAC code it rounds to while the modulator is off
  function automatic real found_code();
    return real'(code) / 256.0;
  endfunction

  function automatic int rounded_code();
    return (int'(code) + 128) / 256;
  endfunction

  // the stub's mean ratio over each window of the search, with the band and code it counted
  localparam int MostWindows = 32;

  int  window_toggles;
  real window_start;
  int  window_key;
  int  counted_key [MostWindows];
  real counted [MostWindows];
  int  counted_windows = 0;

  function automatic int key(input logic [2:0] at_band, input logic [14:0] at_code);
    return int'(at_band) * 32768 + int'(at_code);
  endfunction

  always @(posedge clk) begin
    if (start)
      counted_windows = 0;
    if (measure) begin
      window_toggles = toggles;
      window_start = last_toggle;
      window_key = key(band, code);
    end
    if (count_done && toggles > window_toggles + 1 && counted_windows < MostWindows) begin
      counted_key[counted_windows] = window_key;
      counted[counted_windows] = real'(Period) / 2.0 * real'(toggles - window_toggles) / (last_toggle - window_start);
      counted_windows++;
    end
  end

  // the last window that counted the present band and code, -1 if none did
  function automatic real counted_ratio();
    for (int k = counted_windows - 1; k >= 0; k--)
      if (counted_key[k] == key(band, code))
        return counted[k];
    return -1.0;
  endfunction

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Each case: code gain, band ratio, band and code of the target, then the band and the lowest fast whole code
  // expected, or -1 for a failure. Where the bands overlap at the target the search keeps the slower one, so the
  // low-code cases widen the band ratio to put the target out of reach of the next band. The steep cases put the
  // target just above a code, where the next code runs more than 0.5 % above it.
  real scenario_gain[Scenarios] = '{0.0017, 0.0017, 0.0017, 0.0017, 0.0017, 0.0017, 0.0017, 0.0017, 0.0017, 0.0017,
                                    0.0017, 0.0055, 0.0060, 0.0055, 0.0017};
  real scenario_ratio[Scenarios] = '{1.17, 1.17, 1.17, 1.23, 1.23, 1.23, 1.17, 1.17, 1.17, 1.35, 1.17, 1.17, 1.23,
                                     1.17, 1.17};
  int  scenario_band[Scenarios] = '{3, 0, 7, 5, 2, 4, 0, 0, 0, 4, 7, 3, 3, 3, 5};
  real scenario_code[Scenarios] = '{80.0, 95.0, 20.0, 1.0, 0.0, 100.0, 102.0, 126.0, 140.0, 135.0, -5.0, 60.04,
                                    60.02, 60.45, 70.3};
  int  expected_band[Scenarios] = '{3, 0, 7, 5, 2, 4, 0, -1, -1, -1, -1, 3, 3, 3, 5};
  int  expected_code[Scenarios] = '{81, 96, 21, 2, 1, 101, 103, -1, -1, -1, -1, 61, 61, 61, 71};
  string scenario_name[Scenarios] = '{"mid band", "fastest band", "slowest band", "code 2", "code 1",
                                      "code 0 still fast, one band slower", "no band fast at the trial code",
                                      "only the top code fast", "no band reaches", "gap between bands",
                                      "slowest band too fast at code 0", "0.55 % a code, just above code 60",
                                      "0.60 % a code, just above code 60", "0.55 % a code, half a code below 61",
                                      "fraction in the upper quarter"};

  initial begin
    int finished;
    bit found;

    #1 rst_n = 1'b0;
    #(Period) rst_n = 1'b1;

    for (int i = 0; i < Scenarios; i++) begin
      code_gain = scenario_gain[i];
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
        check(!found, $sformatf("%s: failure expected, found band %0d code %.4f", scenario_name[i], band,
                                found_code()));
      end else begin
        check(found && band == 3'(expected_band[i]) && rounded_code() == expected_code[i],
              $sformatf("%s: band %0d code %.4f found %b, expected band %0d code %0d", scenario_name[i], band,
                        found_code(), found, expected_band[i], expected_code[i]));
        // the fraction lies in the upper half of the code below, except at code 1, which ends whole
        check(found_code() >= real'(expected_code[i]) - 0.5 && found_code() <= real'(expected_code[i])
              && (expected_code[i] > 1 || code[7:0] == 8'd0),
              $sformatf("%s: code %.4f outside the upper half below code %0d", scenario_name[i], found_code(),
                        expected_code[i]));
        check(counted_ratio() > 1.0 && counted_ratio() < 1.005,
              $sformatf("%s: %.4f of the target counted at code %.4f", scenario_name[i], counted_ratio(),
                        found_code()));
        check(ratio(band, real'(rounded_code())) > 1.0,
              $sformatf("%s: the rounded code %0d runs at %.4f of the target", scenario_name[i], rounded_code(),
                        ratio(band, real'(rounded_code()))));
      end
      check(windows <= 22, $sformatf("%s: %0d counting windows", scenario_name[i], windows));
      $display("%s: %s band %0d code %.4f after %0d windows, %.5f of the target counted", scenario_name[i],
               found ? "found" : "failed", band, found_code(), windows, counted_ratio());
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
