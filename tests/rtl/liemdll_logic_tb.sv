`timescale 1ps / 1ps

module liemdll_logic_tb;

  localparam int Period = 4000;
  localparam int Tracking = 11;
  localparam int TrackingStep = 2048 >> Tracking;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  int   failures = 0;
  int   checks = 0;

  always #(Period / 2) clk = !clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // integrator
  logic        load = 1'b0;
  logic [14:0] preset_code = '0;
  logic [3:0]  preset_gain = '0;
  logic        enable = 1'b0;
  logic        early = 1'b0;
  logic        miss = 1'b0;
  logic [14:0] code;
  logic [3:0]  gain;

  liemdll_integrator integrator (
    .clk, .rst_n, .load, .preset_code, .preset_gain, .enable, .early, .miss, .code, .next_code(),
    .gain
  );

  // inputs change away from the rising edge, as the detector's do
  task automatic preset(input int value, input int index);
    @(negedge clk);
    load = 1'b1;
    enable = 1'b0;
    preset_code = 15'(value);
    preset_gain = 4'(index);
    @(negedge clk);
    load = 1'b0;
    check(code == 15'(value) && gain == 4'(index), $sformatf("preset loads code %0d gain %0d", value, index));
  endtask

  task automatic decide(input bit is_early, input bit is_miss);
    @(negedge clk);
    early = is_early;
    miss = is_miss;
    enable = 1'b1;
    @(negedge clk);
    enable = 1'b0;
  endtask

  task automatic expect_step(input bit is_early, input bit is_miss, input int delta, input string what);
    int previous;
    previous = code;
    decide(is_early, is_miss);
    check(int'(code) - previous == delta,
          $sformatf("%s: code moved by %0d, expected %0d", what, int'(code) - previous, delta));
  endtask

  task automatic test_integrator;
    int expected_step;
    bit is_early;

    // direction at the tracking gain of 1 LSB (2^-8 code)
    preset(60 * 256, Tracking);
    expect_step(1'b1, 1'b0, -TrackingStep, "early lowers the code");
    expect_step(1'b1, 1'b0, -TrackingStep, "early again lowers the code");
    expect_step(1'b0, 1'b0, TrackingStep, "late raises the code");
    check(gain == 4'(Tracking), "gain stays at the tracking gain");

    // a miss forces late whatever the detector says
    preset(60 * 256, Tracking);
    expect_step(1'b1, 1'b1, TrackingStep, "a miss with early raises the code");
    expect_step(1'b0, 1'b1, TrackingStep, "a miss with late raises the code");

    // schedule: 8 codes, then half at every reversal down to 2^-8 code
    preset(64 * 256, 0);
    expect_step(1'b0, 1'b0, 2048, "first decision after a preset uses 8 codes");
    expect_step(1'b0, 1'b0, 2048, "no reversal keeps 8 codes");
    check(gain == 4'd0, "no reversal keeps gain index 0");
    is_early = 1'b1;
    expected_step = 2048;
    for (int index = 1; index <= Tracking + 3; index++) begin
      if (index <= Tracking)
        expected_step = expected_step / 2;
      expect_step(is_early, 1'b0, is_early ? -expected_step : expected_step,
                  $sformatf("reversal %0d", index));
      check(int'(gain) == (index < Tracking ? index : Tracking),
            $sformatf("gain index %0d after reversal %0d", gain, index));
      is_early = !is_early;
    end
    check(gain == 4'(Tracking) && expected_step == 1, "gain stops at 2^-8 code");

    // a preset restarts the schedule with no reversal remembered
    preset(64 * 256, 2);
    expect_step(1'b0, 1'b0, 512, "first decision after a preset at index 2");
    preset(64 * 256, 2);
    expect_step(1'b1, 1'b0, -512, "first decision after a preset is never a reversal");

    // a preset beyond the tracking gain is held at it
    preset(64 * 256, Tracking);
    @(negedge clk);
    load = 1'b1;
    preset_gain = 4'd15;
    @(negedge clk);
    load = 1'b0;
    check(gain == 4'(Tracking), "preset gain index 15 is held at the tracking index");

    // saturation at both ends
    preset(3 * 256, 0);
    expect_step(1'b1, 1'b0, -3 * 256, "early near zero stops at zero");
    decide(1'b1, 1'b0);
    check(code == 15'd0, "code saturates at 0");
    preset(125 * 256, 0);
    decide(1'b0, 1'b0);
    check(code == 15'h7fff, "code saturates at 127 and all fraction bits");
    decide(1'b0, 1'b0);
    check(code == 15'h7fff, "code stays at the top");

    // disabled, the integrator holds
    preset(50 * 256, 0);
    @(negedge clk);
    early = 1'b1;
    repeat (3) @(negedge clk);
    check(code == 15'(50 * 256), "enable low holds the code");
  endtask

  // modulator
  logic [14:0] modulator_input = '0;
  logic [6:0]  modulator_output;

  logic        modulator_enable = 1'b1;
  int          off_inputs[5] = '{60 * 256 + 127, 60 * 256 + 128, 60 * 256, 127 * 256 + 200, 0};
  int          off_outputs[5] = '{60, 61, 60, 127, 0};

  liemdll_dsm modulator (.clk, .rst_n, .enable(modulator_enable), .code(modulator_input),
                         .dac_code(modulator_output), .changing());

  task automatic test_modulator(input int value);
    int sum;
    int lowest;
    int highest;
    real mean;
    real expected;

    @(negedge clk);
    modulator_input = 15'(value);
    repeat (4) @(negedge clk);
    sum = 0;
    lowest = 127;
    highest = 0;
    for (int cycle = 0; cycle < 256; cycle++) begin
      @(negedge clk);
      sum += modulator_output;
      if (modulator_output < lowest) lowest = modulator_output;
      if (modulator_output > highest) highest = modulator_output;
    end
    mean = sum / 256.0;
    expected = value / 256.0;
    check(mean - expected <= 1.0 / 64 && expected - mean <= 1.0 / 64,
          $sformatf("modulator mean %f for input %f", mean, expected));
    check(real'(lowest) > expected - 2.0 && real'(highest) < expected + 2.0,
          $sformatf("modulator output %0d to %0d for input %f", lowest, highest, expected));
  endtask

  task automatic test_modulator_clipping;
    @(negedge clk);
    modulator_input = 15'h7fff;
    repeat (8) begin
      @(negedge clk);
      check(modulator_output == 7'd127 || modulator_output == 7'd126,
            $sformatf("modulator at full scale gives %0d", modulator_output));
    end
    modulator_input = 15'd0;
    repeat (4) @(negedge clk);
    repeat (8) begin
      @(negedge clk);
      check(modulator_output <= 7'd1, $sformatf("modulator at zero gives %0d", modulator_output));
    end
  endtask

  // control top
  logic        ctrl_early = 1'b0;
  logic        ctrl_miss = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [6:0]  ctrl_code;
  logic [2:0]  band;
  logic [2:0]  p;
  logic [1:0]  s;
  logic        relock;
  logic        run;
  logic        inj_en;
  logic        sleep;
  logic        lock;
  bit          watch_outputs = 1'b0;
  int          unknown_outputs = 0;

  liemdll_ctrl ctrl (
    .clk, .rst_n, .standby(1'b0), .early(ctrl_early), .miss(ctrl_miss), .div_out(1'b0),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .code(ctrl_code), .band, .p, .s, .inj_en, .relock, .run, .sleep, .lock
  );

  `include "liemdll_apb.svh"

  always @(posedge clk or negedge clk) begin
    if (watch_outputs && ^{ctrl_code, band, p, s, relock, run, inj_en, sleep, lock, prdata, pready, pslverr, code,
                           gain, modulator_output} === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 4)
        $display("FAIL at %0t ps: unknown output %b %b %b %b %b %b %b %b %b %b", $time,
                 ctrl_code, band, p, s, relock, run, inj_en, code, gain, modulator_output);
    end
  end

  // one reference edge with the given decision, read just after the edge
  task automatic ctrl_edge(input bit is_early);
    ctrl_early = is_early;
    @(posedge clk);
    #1;
  endtask

  // DAC code the modulator gives when off: the integrator code rounded to the nearest code
  function automatic int rounded(input int value);
    return (value + 128) / 256;
  endfunction

  task automatic test_ctrl;
    int released;
    int previous;
    bit is_early;

    logic error;
    int   writes;

    // idle from reset, then band, code and gain preset through the override
    check(sleep && !run && !inj_en && ctrl_code == 7'd0, "idle after reset");
    writes = 0;
    apb_write(6'd1, 32'h14, error);
    writes += int'(!error);
    apb_write(6'd4, 32'h0305_0000 | (70 * 256 + 128), error);
    writes += int'(!error);
    apb_write(6'd5, 32'h0001_0402, error);
    writes += int'(!error);
    apb_write(6'd0, 32'h5, error);
    writes += int'(!error);
    check(writes == 4, "four configuration writes accepted");
    @(posedge clk);
    #1;
    check(ctrl_code == 7'd71 && band == 3'd5 && p == 3'd4 && s == 2'd1 && !run && !inj_en && !sleep,
          "outputs take their presets at the enable");
    check(relock, "filter bypassed at 1 code per decision");

    // bias for two edges and the handoff for two, then release run on the falling edge after the fourth
    released = 0;
    for (int edge_count = 1; edge_count <= 8 && released == 0; edge_count++) begin
      @(posedge clk);
      #1;
      check(!run, $sformatf("run stays low just after rising edge %0d", edge_count));
      @(negedge clk);
      #1;
      if (run) released = edge_count;
    end
    check(released == 4, $sformatf("run released after edge %0d after the enable, expected 4", released));
    check(inj_en, "injection enabled with the release");
    check(ctrl.integrator_code == 15'(70 * 256 + 128) && ctrl.gain == 4'd3, "integrator holds the preset");

    // the ring restarts on the next edge and the one after is the first framed injection, so the decisions
    // read at the next two edges are ignored and the third counts
    ctrl_edge(1'b1);
    check(ctrl.integrator_code == 15'(70 * 256 + 128), "decision read at the restart edge ignored");
    ctrl_edge(1'b1);
    check(ctrl.integrator_code == 15'(70 * 256 + 128), "decision of the restart edge ignored");
    ctrl_edge(1'b1);
    check(ctrl.integrator_code == 15'(69 * 256 + 128), "early lowers the code by 1 code at index 3");
    check(int'(ctrl_code) == rounded(69 * 256 + 128), $sformatf("DAC code %0d is the rounded code, modulator off",
                                                                ctrl_code));

    // while coarse, the decision read after the DAC code changed was made on the old code and is skipped
    ctrl_edge(1'b1);
    check(ctrl.integrator_code == 15'(69 * 256 + 128), "coarse: the decision after a DAC change is skipped");
    ctrl_edge(1'b1);
    check(ctrl.integrator_code == 15'(68 * 256 + 128), "coarse: the next decision steps again");
    check(relock, "filter still bypassed before a reversal");

    // a skipped decision is not a reversal either
    ctrl_edge(1'b0);
    check(ctrl.integrator_code == 15'(68 * 256 + 128) && ctrl.gain == 4'd3, "skipped late decision ignored");
    ctrl_edge(1'b1);
    check(ctrl.integrator_code == 15'(67 * 256 + 128) && ctrl.gain == 4'd3, "early again, no reversal");
    check(int'(ctrl_code) == 68, $sformatf("DAC code %0d, the rounded 67.5", ctrl_code));
    ctrl_edge(1'b0);
    check(ctrl.integrator_code == 15'(67 * 256 + 128), "skipped after the DAC moved to 68");

    // a reversal at gain index 4 leaves the rounded code at 68, so the next decision counts
    ctrl_edge(1'b0);
    check(ctrl.gain == 4'd4 && ctrl.integrator_code == 15'(68 * 256), "reversal halves the step to 1/2 code");
    check(int'(ctrl_code) == 68 && relock, "DAC unchanged at 68, filter bypassed");
    ctrl_edge(1'b0);
    check(ctrl.gain == 4'd4 && ctrl.integrator_code == 15'(68 * 256 + 128),
          "coarse: the decision after a step that left the DAC alone counts");
    check(int'(ctrl_code) == 69, $sformatf("DAC code %0d, the rounded 68.5", ctrl_code));
    ctrl_edge(1'b1);
    check(ctrl.integrator_code == 15'(68 * 256 + 128) && ctrl.gain == 4'd4, "skipped after the DAC moved to 69");
    ctrl_edge(1'b1);
    check(ctrl.gain == 4'd5 && ctrl.integrator_code == 15'(68 * 256 + 64), "reversal to 1/4 code");
    check(int'(ctrl_code) == 68 && relock, $sformatf("modulator off at gain index 5: DAC %0d", ctrl_code));
    ctrl_edge(1'b0);
    check(ctrl.integrator_code == 15'(68 * 256 + 64), "skipped after the DAC moved back to 68");
    ctrl_edge(1'b0);
    check(ctrl.gain == 4'd6 && ctrl.integrator_code == 15'(68 * 256 + 96), "reversal to 1/8 code");
    // late decisions from here on, so no further reversal
    is_early = 1'b1;

    // below a quarter code every decision counts, the filter is in circuit and the modulator on
    check(!relock, "filter in circuit at 1/8 code per decision");
    previous = ctrl.integrator_code;
    ctrl_edge(!is_early);
    check(int'(ctrl.integrator_code) - previous == (is_early ? 32 : -32) && ctrl.gain == 4'd6,
          "fine: the decision after a step counts");
    previous = ctrl.integrator_code;
    ctrl_edge(!is_early);
    check(int'(ctrl.integrator_code) - previous == (is_early ? 32 : -32), "fine: every decision counts");
    repeat (4) ctrl_edge(!is_early);
    check(int'(ctrl_code) >= rounded(ctrl.integrator_code) - 2 && int'(ctrl_code) <= rounded(ctrl.integrator_code) + 2,
          $sformatf("modulated code %0d near the integrator", ctrl_code));
    ctrl_early = 1'b0;
  endtask

  task automatic test_modulator_off;
    @(negedge clk);
    modulator_enable = 1'b0;
    foreach (off_inputs[i]) begin
      modulator_input = 15'(off_inputs[i]);
      @(negedge clk);
      check(int'(modulator_output) == off_outputs[i],
            $sformatf("modulator off gives %0d for input %0d, expected %0d", modulator_output, off_inputs[i],
                      off_outputs[i]));
    end
    modulator_enable = 1'b1;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 watch_outputs = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    test_ctrl();
    test_integrator();
    test_modulator(60 * 256 + 77);
    test_modulator(4 * 256);
    test_modulator(4 * 256 + 1);
    test_modulator(123 * 256 + 255);
    test_modulator(15437);
    test_modulator(90 * 256 + 128);
    test_modulator_clipping();
    test_modulator_off();
    test_modulator(60 * 256 + 77);

    // reset again in the middle of a cycle: outputs must be known throughout
    #(Period / 4) rst_n = 1'b0;
    #(Period / 4);
    check(ctrl_code == 7'd0 && !run && sleep && !inj_en && code == 15'd0, "asynchronous reset returns to idle");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(posedge clk);

    failures += unknown_outputs;
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "logic testbench failed");
    $finish;
  end

endmodule
