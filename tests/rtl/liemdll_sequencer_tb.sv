`timescale 1ps / 1fs

module liemdll_sequencer_tb;

  localparam int  Period = 4000;
  localparam logic [5:0] Control = 6'd0;
  localparam logic [5:0] Divider = 6'd1;
  localparam logic [5:0] Status = 6'd2;
  localparam logic [5:0] Readback = 6'd3;
  localparam logic [5:0] Override = 6'd4;
  localparam logic [5:0] Timing = 6'd5;
  localparam int Idle = 0;
  localparam int Bias = 1;
  localparam int Calibrate = 2;
  localparam int Handoff = 3;
  localparam int Track = 4;
  localparam int Standby = 5;
  localparam int Failed = 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        standby = 1'b0;
  logic        early = 1'b0;
  logic        miss = 1'b0;
  logic        div_out = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [6:0]  code;
  logic [2:0]  band;
  logic [2:0]  p;
  logic [1:0]  s;
  logic        inj_en;
  logic        relock;
  logic        run;
  logic        sleep;
  logic        lock;
  int          failures = 0;
  int          checks = 0;
  int          cycles = 0;

  always #(Period / 2) clk = !clk;

  always @(posedge clk) cycles++;

  liemdll_ctrl ctrl (.*);

  `include "liemdll_apb.svh"

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Stub ring and detector: free-running, div_out against the reference is
  // exp(code_gain (code - lock_code)) band_ratio^(lock_band - band); injected, div_out follows the reference
  // and the detector reads early when the free ring would be fast. Held, div_out stays low.
  real code_gain = 0.0017;
  real band_ratio = 1.17;
  int  lock_band = 3;
  real lock_code = 80.0;
  bit  forced_miss = 1'b0;

  function automatic real ratio(input int at_band, input real at_code);
    return $exp(code_gain * (at_code - lock_code)) * band_ratio ** (lock_band - at_band);
  endfunction

  always begin
    if (run && !inj_en) begin
      #(Period / ratio(band, code) / 2) div_out = !div_out;
    end else if (run) begin
      @(negedge clk);
      #(Period / 8) div_out = 1'b1;
      #(Period / 4) div_out = 1'b0;
    end else begin
      div_out = 1'b0;
      @(run);
    end
  end

  always @(negedge clk) begin
    early <= ratio(band, code) > 1.0;
    miss <= forced_miss;
  end

  // run changes only on falling edges
  always @(run)
    if (rst_n && clk !== 1'b0) begin
      failures++;
      $display("FAIL at %0t ps: run moved to %b on a rising clock edge", $time, run);
    end

  // injection never on during calibration, and run high in calibration
  always @(posedge clk)
    if (ctrl.sequencer.state == 3'(Calibrate) && ctrl.sequencer.calibrating && inj_en) begin
      failures++;
      $display("FAIL at %0t ps: injection on while calibrating", $time);
    end

  // state log, one digit a state
  string states = "";
  int    last_state = -1;

  always @(posedge clk) begin
    #1;
    if (states == "" || last_state != int'(ctrl.sequencer.state))
      states = {states, $sformatf("%0d", ctrl.sequencer.state)};
    last_state = int'(ctrl.sequencer.state);
  end

  task automatic expect_states(input string expected, input string what);
    check(states == expected, $sformatf("%s: states %s, expected %s", what, states, expected));
    states = "";
  endtask

  task automatic wait_state(input int wanted, input int limit, input string what);
    int waited = 0;
    while (int'(ctrl.sequencer.state) != wanted && waited < limit) begin
      @(posedge clk);
      #1;
      waited++;
    end
    check(int'(ctrl.sequencer.state) == wanted, $sformatf("%s: state %0d after %0d cycles, wanted %0d", what,
                                                          ctrl.sequencer.state, waited, wanted));
  endtask

  task automatic write(input logic [5:0] address, input logic [31:0] data);
    logic error;
    apb_write(address, data, error);
    check(!error, $sformatf("write of %h to %0d refused", data, address));
  endtask

  task automatic read(input logic [5:0] address, output logic [31:0] data);
    logic error;
    apb_read(address, data, error);
    check(!error, $sformatf("read of %0d refused", address));
  endtask

  // rising edges from now until run rises, counted at the falling edge that raises it
  task automatic edges_to_run(output int count, input int limit);
    int first;
    first = cycles;
    while (!run && cycles - first < limit) begin
      @(negedge clk);
      #1;
    end
    count = cycles - first;
  endtask

  // The calibration ends in the upper half of the code below the lowest fast one, which the DAC holds rounded
  // while the modulator is off, and within 0.5 % above the target.
  task automatic check_calibrated(input int wanted_band, input int wanted_code, input string what);
    real calibrated;
    calibrated = real'(ctrl.integrator_code) / 256.0;
    check(int'(band) == wanted_band && calibrated >= real'(wanted_code) - 0.5 && calibrated <= real'(wanted_code),
          $sformatf("%s: calibrated to band %0d code %.4f, expected band %0d and code %0d or up to half a code below",
                    what, band, calibrated, wanted_band, wanted_code));
    check(ratio(int'(band), calibrated) > 1.0 && ratio(int'(band), calibrated) <= 1.005,
          $sformatf("%s: code %.4f runs at %.5f of the target", what, calibrated, ratio(int'(band), calibrated)));
  endtask

  task automatic wait_lock(input int limit, input string what);
    int waited = 0;
    while (!lock && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    check(lock, $sformatf("%s: no lock after %0d cycles", what, waited));
  endtask

  initial begin
    logic [31:0] data;
    int count;
    int held;
    int run_low;
    logic [14:0] kept_code;
    logic [6:0]  kept_dac;
    logic [2:0]  kept_band;

    #1 rst_n = 1'b0;
    #(Period) rst_n = 1'b1;

    // idle after reset with no writes
    repeat (20) @(posedge clk);
    #1;
    check(sleep && !run && !inj_en && !lock && int'(ctrl.sequencer.state) == Idle, "idle after reset");

    // calibration from enable: bias for the wake count, calibrate with the ring free, hand off, track, lock
    write(Divider, 32'h04);
    write(Timing, 32'h0001_040a);
    states = "";
    write(Control, 32'h1);
    @(posedge clk);
    #1;
    check(!sleep && relock && !run, "bias start: sleep low, relock high, run low");
    edges_to_run(count, 100);
    check(count == 10, $sformatf("run rose %0d edges after the bias start, wake count 10", count));
    check(int'(ctrl.sequencer.state) == Calibrate && !inj_en && relock && !sleep, "calibrating with the ring free");
    wait_state(Handoff, 60000, "calibration ends in the handoff");
    check_calibrated(3, 81, "enable");
    check(ctrl.gain == 4'd1, $sformatf("gain index %0d after the calibration, expected 1", ctrl.gain));
    #(Period / 2 + 1);
    check(!run && !inj_en, "handoff: run falls before injection is enabled");
    @(posedge clk);
    #1;
    check(!run && inj_en, "handoff: run low, injection on");
    @(negedge clk);
    #1;
    run_low = 1;
    while (!run && run_low < 10) begin
      @(posedge clk);
      run_low++;
      @(negedge clk);
      #1;
    end
    check(run_low == 2, $sformatf("run low for %0d rising edges in the handoff", run_low));
    check(int'(ctrl.sequencer.state) == Track, "tracking after the handoff");
    wait_lock(400, "after calibration");
    expect_states("01234", "enable");
    read(Status, data);
    check(data[0] && !data[1] && !data[2] && data[6:4] == 3'(Track), $sformatf("STATUS %h in lock", data));
    read(Readback, data);
    check(data[27:24] == 4'd11 && data[18:16] == 3'd3 && data[14:8] >= 7'd79 && data[14:8] <= 7'd81,
          $sformatf("READBACK %h in lock", data));

    // standby keeps band and code, the integrator frozen
    repeat (50) @(posedge clk);
    states = "";
    @(negedge clk);
    standby = 1'b1;
    @(posedge clk);
    #1;
    kept_code = ctrl.integrator_code;
    kept_band = band;
    kept_dac = code;
    @(negedge clk);
    #1;
    check(sleep && !run && int'(ctrl.sequencer.state) == Standby, "standby: sleep high, run low");
    @(posedge clk);
    #1;
    check(!lock, "no lock in standby");
    lock_code = 70.0;
    repeat (100) begin
      @(posedge clk);
      #1;
      if (ctrl.integrator_code != kept_code || band != kept_band || code != kept_dac || run || !sleep) begin
        failures++;
        $display("FAIL at %0t ps: standby moved code %0d band %0d DAC %0d", $time, ctrl.integrator_code, band,
                 code);
      end
    end
    checks++;

    // wake: code preset toward fast, bias, and tracking with the ring restarting the wake count after sleep fell
    @(negedge clk);
    lock_code = 80.0;
    standby = 1'b0;
    @(posedge clk);
    #1;
    check(!sleep && relock && !run, "wake: sleep low, relock high");
    check(ctrl.integrator_code == kept_code + 15'(4 * 256) && ctrl.gain == 4'd1,
          $sformatf("wake preset %0d at gain %0d from %0d", ctrl.integrator_code, ctrl.gain, kept_code));
    edges_to_run(count, 100);
    check(count == 9, $sformatf("run rose %0d edges after the wake, the ring restarting on the tenth, wake count 10",
                                count));
    check(inj_en && int'(ctrl.sequencer.state) == Track, "tracking after the wake");
    wait_lock(400, "after the wake");
    expect_states("4514", "standby and wake");

    // standby again during the bias of a wake: the ring stays stopped
    states = "";
    @(negedge clk);
    standby = 1'b1;
    wait_state(Standby, 4, "standby");
    @(negedge clk);
    standby = 1'b0;
    wait_state(Bias, 40, "the wake");
    #(Period / 4);
    standby = 1'b1;
    held = 0;
    repeat (20) begin
      @(negedge clk);
      #1;
      held += int'(run);
    end
    check(held == 0 && int'(ctrl.sequencer.state) == Standby, "standby in the bias of a wake: no run pulse");
    standby = 1'b0;
    wait_lock(400, "after the second wake");
    expect_states("451514", "standby in the bias of a wake");

    // standby by software, the same
    states = "";
    write(Control, 32'h9);
    @(posedge clk);
    #1;
    check(sleep && int'(ctrl.sequencer.state) == Standby, "standby by software");
    write(Control, 32'h1);
    wait_lock(400, "after the wake by software");
    expect_states("4514", "standby by software");

    // a new N recalibrates
    states = "";
    lock_code = 60.0;
    write(Divider, 32'h24);
    wait_state(Calibrate, 4, "a new N");
    wait_state(Handoff, 60000, "the calibration for the new N");
    check_calibrated(3, 61, "new N");
    wait_state(Track, 4, "the handoff for the new N");
    wait_lock(400, "after the new N");
    expect_states("4234", "new N");

    // a new N during the calibration starts the search again
    states = "";
    write(Divider, 32'h13);
    wait_state(Calibrate, 4, "a new N");
    repeat (5000) @(posedge clk);
    lock_band = 6;
    lock_code = 45.0;
    write(Divider, 32'h24);
    wait_state(Handoff, 60000, "the calibration for the second new N");
    check_calibrated(6, 46, "second new N");
    wait_state(Track, 4, "the handoff for the second new N");
    wait_lock(400, "after the second new N");
    expect_states("4234", "new N during the calibration");
    lock_band = 3;
    lock_code = 60.0;
    write(Divider, 32'h13);
    wait_state(Calibrate, 4, "the first new N again");
    wait_state(Track, 60000, "the calibration back to the first new N");
    wait_lock(400, "back at the first new N");
    states = "";

    // the same N written again does not
    states = "";
    write(Divider, 32'h13);
    repeat (20) @(posedge clk);
    expect_states("4", "the same N");

    // loss of lock: sticky, and a recalibration
    states = "";
    @(negedge clk);
    forced_miss = 1'b1;
    repeat (4) @(negedge clk);
    forced_miss = 1'b0;
    wait_state(Calibrate, 4, "loss of lock");
    read(Status, data);
    check(data[1] && !data[0], $sformatf("STATUS %h after a loss of lock", data));
    wait_lock(60000, "after the loss of lock");
    read(Status, data);
    check(data[1] && data[0], "loss of lock stays set in lock");
    write(Status, 32'h2);
    read(Status, data);
    check(!data[1] && data[0], "loss of lock cleared");
    expect_states("4234", "loss of lock");

    // recalibrate by software
    states = "";
    write(Control, 32'h3);
    wait_state(Calibrate, 4, "recalibrate");
    wait_state(Track, 60000, "the recalibration");
    wait_lock(400, "after the recalibration");
    expect_states("4234", "recalibrate");

    // a recalibration at 0.55 % a code with the target just above code 60, where code 61 runs 0.53 % above
    states = "";
    code_gain = 0.0055;
    lock_code = 60.04;
    write(Control, 32'h3);
    wait_state(Calibrate, 4, "recalibrate at 0.55 % a code");
    wait_state(Handoff, 60000, "the recalibration at 0.55 % a code");
    check_calibrated(3, 61, "0.55 % a code");
    @(posedge clk);
    #1;
    check(code == 7'd61, $sformatf("0.55 %% a code: the DAC holds code %0d at the handoff, expected 61", code));
    wait_lock(400, "after the recalibration at 0.55 % a code");
    expect_states("4234", "recalibrate at 0.55 % a code");
    code_gain = 0.0017;

    // disable
    write(Control, 32'h0);
    @(posedge clk);
    #1;
    check(sleep && !inj_en && int'(ctrl.sequencer.state) == Idle, "disable returns to idle");
    @(negedge clk);
    #1;
    check(!run, "disable drops run");
    @(posedge clk);
    #1;
    check(!lock, "disable drops lock");

    // override: bias, handoff and tracking at the override code and gain, no calibration
    lock_band = 2;
    lock_code = 70.0;
    write(Override, 32'h0302_4680);
    states = "";
    write(Control, 32'h5);
    @(posedge clk);
    #1;
    check(band == 3'd2 && ctrl.integrator_code == 15'h4680 && ctrl.gain == 4'd3 && !sleep && relock,
          $sformatf("override loads band %0d code %0d gain %0d", band, ctrl.integrator_code, ctrl.gain));
    edges_to_run(count, 100);
    check(count == 12 && inj_en, $sformatf("override: run rose %0d edges after the enable", count));
    expect_states("0134", "override");

    // with override a loss of lock is reported and tracking goes on
    wait_lock(400, "override");
    states = "";
    @(negedge clk);
    forced_miss = 1'b1;
    repeat (20) @(negedge clk);
    forced_miss = 1'b0;
    repeat (10) @(posedge clk);
    read(Status, data);
    check(data[1], $sformatf("override: STATUS %h reports the loss of lock", data));
    expect_states("4", "override keeps tracking");
    write(Control, 32'h0);
    write(Status, 32'h2);

    // a calibration that cannot succeed never enables injection
    band_ratio = 1.17;
    lock_code = 140.0;
    lock_band = 0;
    states = "";
    write(Control, 32'h1);
    held = 0;
    while (int'(ctrl.sequencer.state) != Failed && held < 60000) begin
      @(posedge clk);
      #1;
      held++;
      if (inj_en || lock) begin
        failures++;
        $display("FAIL at %0t ps: injection or lock during a failing calibration", $time);
      end
    end
    check(int'(ctrl.sequencer.state) == Failed, "calibration failed");
    repeat (500) @(posedge clk);
    #1;
    check(sleep && !inj_en && !lock && !run, "failed: asleep, no injection, no lock");
    read(Status, data);
    check(data[2] && !data[0] && data[6:4] == 3'(Failed), $sformatf("STATUS %h after the failure", data));
    expect_states("0126", "failure");

    // a recalibration after the failure succeeds once the ring can reach
    lock_code = 50.0;
    lock_band = 5;
    states = "";
    write(Control, 32'h3);
    wait_lock(60000, "after the failure");
    read(Status, data);
    check(!data[2] && data[0], $sformatf("STATUS %h after the recalibration", data));
    expect_states("61234", "retry after the failure");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
