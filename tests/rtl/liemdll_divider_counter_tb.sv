`timescale 1ps / 1fs

module liemdll_divider_counter_tb;

  localparam int Period = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        div_out = 1'b0;
  logic        start = 1'b0;
  logic        long_window = 1'b0;
  logic        done;
  logic [13:0] count;
  int          failures = 0;
  int          checks = 0;
  int          edges = 0;
  int          cycles = 0;

  always #(Period / 2) clk = !clk;

  always @(posedge div_out) edges++;
  always @(posedge clk) cycles++;

  liemdll_divider_counter counter (.*);

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // a window from the next rising edge; returns its count and length in reference cycles
  task automatic window(input bit long, output int value, output int length);
    int first;
    @(negedge clk);
    start = 1'b1;
    long_window = long;
    @(posedge clk);
    first = cycles;
    @(negedge clk);
    start = 1'b0;
    do @(posedge clk); while (!done);
    length = cycles - first - 1;
    value = count;
  endtask

  // exactly pulses rising edges of div_out at the given period, starting now
  task automatic burst(input int pulses, input real period);
    repeat (pulses) begin
      #(period / 2) div_out = 1'b1;
      #(period / 2) div_out = 1'b0;
    end
  endtask

  // a free-running div_out for the continuous cases
  bit  running = 1'b0;
  real free_period = 4000.0;

  always begin
    wait (running);
    #(free_period / 2) div_out = running;
    #(free_period / 2) div_out = 1'b0;
  end

  int  burst_sizes[5] = '{0, 1, 37, 255, 700};
  real burst_periods[5] = '{4000.0, 4000.0, 2600.0, 3100.0, 1370.0};
  real ratios[5] = '{0.3, 0.9986, 1.0017, 1.7, 2.9};

  initial begin
    int value;
    int length;
    int total;
    int first_edges;

    #1 rst_n = 1'b0;
    #(Period) rst_n = 1'b1;

    // window lengths
    window(1'b0, value, length);
    check(length == 256 && value == 0, $sformatf("short window %0d cycles, count %0d", length, value));
    window(1'b1, value, length);
    check(length == 2048 && value == 0, $sformatf("long window %0d cycles, count %0d", length, value));

    // bursts inside a window count exactly, including bursts faster than clk
    foreach (burst_sizes[i]) begin
      fork
        window(1'b1, value, length);
        begin
          repeat (20) @(posedge clk);
          #(Period / 3);
          burst(burst_sizes[i], burst_periods[i]);
        end
      join
      check(value == burst_sizes[i], $sformatf("burst of %0d edges at %.0f ps counts %0d", burst_sizes[i],
                                               burst_periods[i], value));
    end

    // a div_out locked to the reference counts the window length
    free_period = 4000.0;
    @(negedge clk);
    #(Period / 8);
    running = 1'b1;
    repeat (4) @(posedge clk);
    window(1'b0, value, length);
    check(value == 256, $sformatf("locked div_out counts %0d in a short window", value));
    window(1'b1, value, length);
    check(value == 2048, $sformatf("locked div_out counts %0d in a long window", value));
    running = 1'b0;
    repeat (4) @(posedge clk);

    // Asynchronous div_out from 0.3 to 2.9 times the reference: every window within one count of the expected
    // and back-to-back windows adding up to the edges between their ends. The fastest runs over the 14-bit
    // count's wrap within four windows.
    foreach (ratios[k]) begin
      real ratio;
      ratio = ratios[k];
      free_period = Period / ratio;
      running = 1'b1;
      repeat (8) @(posedge clk);
      total = 0;
      @(posedge clk);
      first_edges = edges;
      for (int w = 0; w < 4; w++) begin
        // back to back: the start of the next window is the end of this one
        @(negedge clk);
        start = 1'b1;
        long_window = 1'b1;
        @(negedge clk);
        start = 1'b0;
        do @(posedge clk); while (!done);
        check(int'(count) >= $floor(2048 * ratio) - 1 && int'(count) <= $ceil(2048 * ratio) + 1,
              $sformatf("ratio %.4f counts %0d in 2048 cycles", ratio, count));
        total += count;
      end
      running = 1'b0;
      repeat (8) @(posedge clk);
      check(total >= $floor(4 * 2048 * ratio) - 2 && total <= $ceil(4 * 2048 * ratio) + 2,
            $sformatf("ratio %.4f counts %0d in four windows", ratio, total));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
