`timescale 1ps / 1fs

// The whole controller closed around the loop model at one corner, whose parameters come from the include
// path. Each case starts from reset and prints its figures; the bench ends with failures = K.
module liemdll_loop_tb;

`include "liemdll_parameters.svh"
`include "liemdll_tuning.svh"

  localparam real NominalPeriod = 4000.0;
  localparam logic [5:0] Control = 6'd0;
  localparam logic [5:0] Divider = 6'd1;
  localparam logic [5:0] Status = 6'd2;
  localparam logic [5:0] Readback = 6'd3;
  localparam logic [5:0] Override = 6'd4;
  localparam logic [5:0] Timing = 6'd5;
  localparam int Idle = 0;
  localparam int Calibrate = 2;
  localparam int Track = 4;
  localparam int Standby = 5;
  localparam int Failed = 6;
  localparam int TrackingGain = 11;
  localparam int TrialCode = 88;
  // a window of 2048 cycles reads fast from 2050 counts
  localparam real FastRatio = 2050.0 / 2048.0;
  localparam int CalibrationCycles = 60000;
  localparam int LockCycles = 1000;
  localparam int WatchCycles = 64;
  localparam real ErrorLimit = 5.0;
  localparam real RelockCodes = 2.0;
  localparam real DriftStep = 20.0;
  localparam real LowestTemperature = -40.0;
  localparam real HighestTemperature = 125.0;

  logic        clk;
  // an asynchronous reset acts on its falling edge, so it starts high
  logic        rst_n = 1'b1;
  logic        standby = 1'b0;
  logic        early;
  logic        miss;
  logic        div_out;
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
  real         temperature = CornerTemperature;
  real         reference_period = NominalPeriod;
  real         reference_shift = 0.0;
  logic        divider_stuck = 1'b0;
  real         edge_error;
  real         select_margin;
  logic        select_timed;
  int          injections;
  real         ring_frequency;
  int          check_failures;

  liemdll_ctrl ctrl (
    .clk,
    .rst_n,
    .standby,
    .early,
    .miss,
    .div_out,
    .psel,
    .penable,
    .pwrite,
    .paddr,
    .pwdata,
    .prdata,
    .pready,
    .pslverr,
    .code,
    .band,
    .p,
    .s,
    .inj_en,
    .relock,
    .run,
    .sleep,
    .lock
  );

  liemdll_model model (
    .clk,
    .early,
    .miss,
    .div_out,
    .code,
    .band,
    .p,
    .s,
    .inj_en,
    .relock,
    .run,
    .sleep,
    .lock,
    .temperature,
    .reference_period,
    .reference_shift,
    .divider_stuck,
    .edge_error,
    .select_margin,
    .select_timed,
    .injections,
    .ring_frequency,
    .check_failures
  );

  // the integrator and its gain, read from the controller for the relock and blanking figures
  function automatic real integrator_code();
    return real'(ctrl.integrator_code) / 256.0;
  endfunction

  int    failures = 0;
  int    checks = 0;
  int    cycle = 0;
  string case_name = "";

  always @(posedge clk)
    cycle++;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t ps: %s", case_name, $realtime, what);
    end
  endtask

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // apb, driven on the falling reference edge and completed on the rising one
  task automatic apb_write(input logic [5:0] address, input logic [31:0] data, output logic error);
    @(negedge clk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    #(reference_period / 4.0);
    error = pslverr;
    @(posedge clk);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [31:0] data, output logic error);
    @(negedge clk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = address;
    @(negedge clk);
    penable = 1'b1;
    #(reference_period / 4.0);
    data = prdata;
    error = pslverr;
    @(posedge clk);
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_register(input logic [5:0] address, input logic [31:0] data);
    logic error;
    apb_write(address, data, error);
    check(!error, $sformatf("write of %h to register %0d answered with an error", data, address));
  endtask

  task automatic read_register(input logic [5:0] address, output logic [31:0] data);
    logic error;
    apb_read(address, data, error);
    check(!error, $sformatf("read of register %0d answered with an error", address));
  endtask

  task automatic read_status(output int state, output bit lost, output bit calibration_failed);
    logic [31:0] data;
    read_register(Status, data);
    state = int'(data[6:4]);
    lost = data[1];
    calibration_failed = data[2];
  endtask

  // injected-edge watch: misses, select-timed edges and the error about the detector's flip
  bit  watching = 1'b0;
  int  watched;
  int  watched_misses;
  int  watched_timed;
  int  coarse_misses;
  real watched_worst;

  task automatic clear_watch();
    watched = 0;
    watched_misses = 0;
    watched_timed = 0;
    coarse_misses = 0;
    watched_worst = 0.0;
  endtask

  always @(injections)
    if (watching) begin
      watched++;
      if (miss)
        watched_misses++;
      if (miss && ctrl.gain < 4'(TrackingGain))
        coarse_misses++;
      if (select_timed)
        watched_timed++;
      if (magnitude(edge_error - DetectorOffset) > watched_worst)
        watched_worst = magnitude(edge_error - DetectorOffset);
    end

  int lock_falls = 0;
  int free_injections = 0;

  bit free_running = 1'b0;

  // an injection framed before the handoff has stopped the free-running ring
  always @(posedge clk or negedge clk)
    if (!run)
      free_running = 1'b0;
    else if (!inj_en)
      free_running = 1'b1;

  always @(injections)
    if (free_running)
      free_injections++;

  always @(negedge lock)
    lock_falls++;

  // calibration seen: the ring running free
  bit calibration_seen = 1'b0;

  always @(posedge clk)
    if (run && !inj_en)
      calibration_seen = 1'b1;

  // The ring's mean frequency over each calibration window, kept by band and code, so that the calibration is
  // judged on what the ring ran at while the modulator realised the fraction.
  int  ring_edges = 0;
  real last_ring_edge = 0.0;
  int  window_edges;
  real window_start;
  int  window_band;
  int  window_code;
  real counted [int];

  always @(posedge model.ring) begin
    ring_edges++;
    last_ring_edge = $realtime;
  end

  always @(posedge clk) begin
    if (ctrl.search_start)
      counted.delete();
    if (ctrl.search_measure) begin
      window_edges = ring_edges;
      window_start = last_ring_edge;
      window_band = int'(ctrl.search_band);
      window_code = int'(ctrl.search_code);
    end
    if (ctrl.calibrating && ctrl.count_done && ring_edges > window_edges + 1)
      counted[window_band * 32768 + window_code] = 1000.0 * real'(ring_edges - window_edges)
                                                   / (last_ring_edge - window_start);
  end

  // band, DAC code and integrator code at each handoff, and the ring's frequency counted at that code
  int  handoff_band;
  int  handoff_code;
  real handoff_calibrated;
  real handoff_counted;

  always @(posedge inj_en) begin
    handoff_band = int'(band);
    handoff_code = int'(code);
    handoff_calibrated = integrator_code();
    handoff_counted = counted.exists(handoff_band * 32768 + int'(ctrl.integrator_code))
                      ? counted[handoff_band * 32768 + int'(ctrl.integrator_code)] : -1.0;
  end

  // corner
  function automatic real frequency(int at_band, real at_code, real at_temperature);
    return band_frequency(at_band, dac_units(at_code + drift_codes(at_band, at_temperature)));
  endfunction

  // the slowest band that counts fast at the trial code, -1 if none does
  function automatic int expected_band(real target, real at_temperature);
    for (int b = 7; b >= 0; b--)
      if (frequency(b, real'(TrialCode), at_temperature) >= target * FastRatio)
        return b;
    return -1;
  endfunction

  // the worst drift over 20 C of any band, in whole codes
  function automatic int drift_register();
    real worst;
    worst = 0.0;
    for (int b = 0; b < 8; b++) begin
      if (magnitude(DriftHot[b]) * DriftStep > worst)
        worst = magnitude(DriftHot[b]) * DriftStep;
      if (magnitude(DriftCold[b]) * DriftStep > worst)
        worst = magnitude(DriftCold[b]) * DriftStep;
    end
    return int'($ceil(worst));
  endfunction

  // The first step after a wake or a calibration is the largest of 4, 2 and 1 codes that lies below the worst
  // drift, or a code. A step equal to the drift took the code past lock by more than the select margin recovers
  // at ff, where the calibration leaves the ring within one code of the target.
  function automatic int first_gain_register();
    int index;
    index = 1;
    while (index < 3 && real'(8 >> index) >= real'(drift_register()))
      index++;
    return index;
  endfunction

  function automatic logic [31:0] divider_value(int n);
    return {26'd0, 2'(n % 4), 1'b0, 3'(n / 4)};
  endfunction

  // steps
  task automatic begin_case(input string name);
    case_name = name;
    rst_n = 1'b0;
    standby = 1'b0;
    divider_stuck = 1'b0;
    temperature = CornerTemperature;
    reference_period = NominalPeriod;
    watching = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    calibration_seen = 1'b0;
    lock_falls = 0;
  endtask

  // a trial of other wake settings may set the preset and the first gain index by plusargs
  task automatic configure(input int n);
    int preset;
    int first_gain;
    preset = drift_register();
    first_gain = first_gain_register();
    void'($value$plusargs("wake_preset=%d", preset));
    void'($value$plusargs("first_gain=%d", first_gain));
    write_register(Divider, divider_value(n));
    write_register(Timing, {12'd0, 4'(first_gain), 1'b0, 7'(preset), 8'(WakeCycles)});
  endtask

  // cycles until lock rises, -1 past the limit
  task automatic wait_lock(input int limit, output int taken);
    int start;
    start = cycle;
    taken = -1;
    while (cycle - start < limit) begin
      @(posedge clk);
      if (lock) begin
        taken = cycle - start;
        break;
      end
    end
  endtask

  task automatic wait_state(input int wanted, input int limit, output bit reached);
    int  start;
    int  state;
    bit  lost;
    bit  calibration_failed;
    start = cycle;
    reached = 1'b0;
    while (cycle - start < limit) begin
      read_status(state, lost, calibration_failed);
      if (state == wanted) begin
        reached = 1'b1;
        break;
      end
      repeat (8) @(posedge clk);
    end
  endtask

  // lock is held over the watch with every injected edge timed by the reference near the detector's flip
  task automatic hold_lock(input string when);
    int falls;
    falls = lock_falls;
    clear_watch();
    watching = 1'b1;
    repeat (WatchCycles) @(posedge clk);
    watching = 1'b0;
    check(lock && lock_falls == falls, $sformatf("%s: lock fell", when));
    check(watched >= WatchCycles - 2, $sformatf("%s: %0d injections in %0d cycles", when, watched, WatchCycles));
    check(watched_misses == 0, $sformatf("%s: %0d misses", when, watched_misses));
    check(watched_timed == 0, $sformatf("%s: %0d injections timed by the select", when, watched_timed));
    check(watched_worst <= ErrorLimit, $sformatf("%s: injected edge %.2f ps from the detector's flip", when,
                                                 watched_worst));
  endtask

  // from reset to lock at N and the reference period; returns the cycles to lock, -1 if none
  task automatic start_and_lock(input int n, output int taken);
    configure(n);
    write_register(Control, 32'h1);
    wait_lock(CalibrationCycles, taken);
    check(taken > 0, $sformatf("no lock at N = %0d within %0d cycles", n, CalibrationCycles));
  endtask

  // The calibration ends at a fractional code, which the modulator realised while its window counted; the DAC
  // code that tracking starts from, the rounded one, must run above the target.
  task automatic judge_calibration(input real target);
    int  wanted;
    real started;
    wanted = expected_band(target, temperature);
    started = frequency(handoff_band, real'(handoff_code), temperature);
    // a band whose trial code lies within the count's resolution of the target may go either way
    if (wanted >= 0 && magnitude(frequency(wanted, real'(TrialCode), temperature) / target - FastRatio) > 1.0e-3)
      check(handoff_band == wanted, $sformatf("band %0d kept, %0d is the slowest fast at code %0d",
                                              handoff_band, wanted, TrialCode));
    check(handoff_counted > 0.0, $sformatf("no calibration window counted band %0d code %.4f", handoff_band,
                                           handoff_calibrated));
    check(handoff_counted >= target && handoff_counted <= 1.005 * target,
          $sformatf("calibration ended at band %0d code %.4f, %.4f GHz counted for %.4f GHz", handoff_band,
                    handoff_calibrated, handoff_counted, target));
    check(started > target, $sformatf("tracking starts at code %0d, %.4f GHz for %.4f GHz", handoff_code, started,
                                      target));
    $display("%s: calibrated to band %0d code %.4f, %.4f %% above counted, tracking from code %0d, %.4f %% above",
             case_name, handoff_band, handoff_calibrated, 100.0 * (handoff_counted / target - 1.0), handoff_code,
             100.0 * (started / target - 1.0));
  endtask

  // cases
  // N = 2 (P 2, S 0), 21 (P 5, S 1), 11 (P 2, S 3, S above P) and 24 (P 6, S 0)
  logic [31:0] refused [4] = '{32'h0000_0002, 32'h0000_0015, 32'h0000_0032, 32'h0000_0006};

  task automatic register_access();
    logic [31:0] data;
    logic        error;
    begin_case("register_access");
    read_register(Control, data);
    check(data == 32'h0, $sformatf("CONTROL after reset %h", data));
    read_register(Divider, data);
    check(data == divider_value(20), $sformatf("DIVIDER after reset %h", data));
    read_register(Status, data);
    check(data == 32'h0, $sformatf("STATUS after reset %h", data));
    read_register(Timing, data);
    check(data == {12'd0, 4'd1, 1'b0, 7'd4, 8'd16}, $sformatf("TIMING after reset %h", data));

    for (int n = 12; n <= 20; n++) begin
      write_register(Divider, divider_value(n));
      read_register(Divider, data);
      check(data == divider_value(n), $sformatf("DIVIDER reads %h after N = %0d", data, n));
      check(int'(p) * 4 + int'(s) == n, $sformatf("p and s give %0d for N = %0d", int'(p) * 4 + int'(s), n));
    end

    // N outside 12 to 20 or S above P is refused and leaves N alone
    write_register(Divider, divider_value(20));
    foreach (refused[k]) begin
      apb_write(Divider, refused[k], error);
      check(error, $sformatf("DIVIDER took %h without an error", refused[k]));
      read_register(Divider, data);
      check(data == divider_value(20), $sformatf("DIVIDER %h after the refused %h", data, refused[k]));
    end

    write_register(Override, 32'h0905_6480);
    read_register(Override, data);
    check(data == 32'h0905_6480, $sformatf("OVERRIDE reads %h", data));
    write_register(Timing, 32'h0003_0a0c);
    read_register(Timing, data);
    check(data == 32'h0003_0a0c, $sformatf("TIMING reads %h", data));

    apb_write(Readback, 32'h1, error);
    check(error, "a write to READBACK gave no error");
    for (int address = 6; address < 64; address += 19) begin
      apb_write(6'(address), 32'hffff_ffff, error);
      check(error, $sformatf("a write to unmapped address %0d gave no error", address));
      apb_read(6'(address), data, error);
      check(error && data == 32'h0, $sformatf("unmapped address %0d read %h, error %b", address, data, error));
    end
    check(sleep && !run && !inj_en, "registers alone started the loop");
  endtask

  task automatic cold_start(input int n);
    int  taken;
    real target;
    begin_case($sformatf("cold_start_n%0d", n));
    target = real'(n) * 1000.0 / reference_period;
    start_and_lock(n, taken);
    if (taken > 0) begin
      judge_calibration(target);
      hold_lock("in lock");
      $display("%s: band %0d code %.4f, lock after %0d cycles", case_name, handoff_band, handoff_calibrated, taken);
    end
  endtask

  // a new N while locked calibrates again
  task automatic new_divider();
    int  taken;
    begin_case("new_divider");
    start_and_lock(20, taken);
    if (taken > 0) begin
      calibration_seen = 1'b0;
      write_register(Divider, divider_value(14));
      wait (!lock);
      wait_lock(CalibrationCycles, taken);
      check(taken > 0 && calibration_seen, "no calibration and lock after N changed to 14");
      if (taken > 0) begin
        judge_calibration(14.0 * 1000.0 / reference_period);
        hold_lock("after the new N");
      end
    end
  endtask

  // targets just above and below the trial point of a band, both inside its overlap with the next faster band
  task automatic band_overlap(input int slow_band, input real ratio, input string name);
    int  taken;
    real target;
    begin_case(name);
    target = frequency(slow_band, real'(TrialCode), temperature) * ratio;
    reference_period = 20.0 * 1000.0 / target;
    check(target > frequency(slow_band - 1, 0.0, temperature) && target < frequency(slow_band, 127.0, temperature),
          $sformatf("%.4f GHz is outside the overlap of bands %0d and %0d", target, slow_band - 1, slow_band));
    start_and_lock(20, taken);
    if (taken > 0) begin
      judge_calibration(target);
      hold_lock("in lock");
      $display("%s: target %.4f GHz, band %0d code %.4f", case_name, target, handoff_band, handoff_calibrated);
    end
  endtask

  task automatic impossible_search(input real target, input string name);
    int  state;
    bit  lost;
    bit  calibration_failed;
    bit  reached;
    begin_case(name);
    reference_period = 20.0 * 1000.0 / target;
    configure(20);
    write_register(Control, 32'h1);
    wait_state(Failed, CalibrationCycles, reached);
    check(reached, $sformatf("no failure reported for %.3f GHz", target));
    read_status(state, lost, calibration_failed);
    check(calibration_failed, "STATUS.calibration_failed is clear");
    clear_watch();
    watching = 1'b1;
    repeat (2000) begin
      @(posedge clk);
      check(!lock, "lock rose after a failed calibration");
    end
    watching = 1'b0;
    check(watched == 0, $sformatf("%0d injections after a failed calibration", watched));
    check(sleep && !run && !inj_en, "the loop is not asleep after a failed calibration");
    $display("%s: target %.3f GHz, failure reported", case_name, target);
  endtask

  // the reference moved by a fraction of its period during the calibration, so the ring stops at another phase
  task automatic handoff_phase(input int eighths);
    int taken;
    begin_case($sformatf("handoff_phase_%0d", eighths));
    configure(20);
    write_register(Control, 32'h1);
    wait (run && !inj_en);
    repeat (100) @(posedge clk);
    reference_shift = reference_shift + reference_period * real'(eighths) / 8.0 + 0.37;
    free_injections = 0;
    wait (inj_en && !run);
    wait (run);
    clear_watch();
    watching = 1'b1;
    wait_lock(CalibrationCycles, taken);
    watching = 1'b0;
    check(taken > 0, "no lock");
    check(free_injections == 0, $sformatf("%0d injections framed on the free-running ring before it stopped",
                                          free_injections));
    check(watched_misses == 0 && watched_timed == 0,
          $sformatf("%0d misses and %0d select-timed edges from the restart to lock", watched_misses, watched_timed));
    if (taken > 0)
      hold_lock("in lock");
  endtask

  // The relock figure is the specification's relock row, judged on the model's figures, so each case prints its
  // trace and the bench that reads it counts the cycles; the relock is not counted among the logic's failures.
  localparam int TraceCycles = 400;

  // the DAC code that the ring sees, the model's filter output
  function automatic real filtered_dac_code();
    return model.filter_target + (model.filter_code - model.filter_target)
           * $exp(-($realtime - model.filter_time) / model.time_constant);
  endfunction

  // standby through the pin with the temperature moved by 20 C, then the code is followed from the wake
  task automatic relock_after_drift(input real start_temperature, input real end_temperature, input int n,
                                    input real period, input string name);
    int  taken;
    int  state;
    bit  lost;
    bit  calibration_failed;
    real code_trace [TraceCycles];
    real dac_trace [TraceCycles];
    bit  running_trace [TraceCycles];
    real slept_code;
    int  locked_band;
    int  started_code;
    real calibrated_code;
    real counted_frequency;
    begin_case(name);
    temperature = start_temperature;
    reference_period = period;
    start_and_lock(n, taken);
    if (taken <= 0)
      return;
    // inj_en rises again on the wake, so the calibration's band and code are kept here
    locked_band = handoff_band;
    started_code = handoff_code;
    calibrated_code = handoff_calibrated;
    counted_frequency = handoff_counted;
    repeat (200) @(posedge clk);
    slept_code = integrator_code();
    standby = 1'b1;
    wait (sleep);
    repeat (20) @(posedge clk);
    temperature = end_temperature;
    repeat (20) @(posedge clk);
    calibration_seen = 1'b0;
    clear_watch();
    watching = 1'b1;
    @(negedge clk) standby = 1'b0;
    for (int k = 0; k < TraceCycles; k++) begin
      @(posedge clk);
      #1;
      code_trace[k] = integrator_code();
      dac_trace[k] = filtered_dac_code();
      running_trace[k] = model.running && inj_en;
    end
    watching = 1'b0;
    read_status(state, lost, calibration_failed);
    check(!lost, "loss of lock raised during the relock");
    check(!calibration_seen, "the relock calibrated again");
    check(lock, $sformatf("no lock %0d cycles after the wake", TraceCycles));
    check(band == 3'(locked_band), $sformatf("band %0d after the wake, %0d before", band, locked_band));
    $display("%s: N = %0d, %.4f GHz, %.0f to %.0f C, calibrated to band %0d code %.4f, code %.3f before sleep, misses %0d",
             case_name, n, real'(n) * 1000.0 / period, start_temperature, end_temperature, locked_band,
             calibrated_code, slept_code, watched_misses);
    handoff_band = locked_band;
    handoff_code = started_code;
    handoff_calibrated = calibrated_code;
    handoff_counted = counted_frequency;
    for (int k = 0; k < TraceCycles; k++)
      $display("trace %s %0d %.4f %.4f %0d", case_name, k + 1, code_trace[k], dac_trace[k], running_trace[k]);
  endtask

  // The target at which the band search ends in the given band at its highest code (just below the band's trial
  // frequency) or its lowest (just above the next slower band's), within 3.0 to 5.0 GHz; N is the nearest to a
  // 250 MHz reference.
  localparam real CountMargin = 1.0e-3;

  function automatic real extreme_target(int at_band, bit highest, real at_temperature);
    real target;
    if (highest) begin
      target = frequency(at_band, real'(TrialCode), at_temperature) / FastRatio * (1.0 - CountMargin);
      return target < 5.0 ? target : 5.0;
    end
    target = at_band < 7 ? frequency(at_band + 1, real'(TrialCode), at_temperature) / FastRatio
                           * (1.0 + CountMargin) : 3.0;
    return target > 3.0 ? target : 3.0;
  endfunction

  function automatic int nearest_divider(real target);
    int n;
    n = int'(target / 0.25);
    return n < 12 ? 12 : (n > 20 ? 20 : n);
  endfunction

  task automatic relock_from_extreme(input int at_band, input bit highest, input real start_temperature,
                                     input real end_temperature, input string name);
    real target;
    int  n;
    target = extreme_target(at_band, highest, start_temperature);
    n = nearest_divider(target);
    relock_after_drift(start_temperature, end_temperature, n, real'(n) * 1000.0 / target, name);
    check(handoff_band == at_band, $sformatf("the search kept band %0d, not band %0d, for %.4f GHz", handoff_band,
                                             at_band, target));
  endtask

  // misses while the gain is above the tracking gain must not count toward loss of lock
  task automatic miss_blanking();
    int  taken;
    int  state;
    bit  lost;
    bit  calibration_failed;
    begin_case("miss_blanking");
    start_and_lock(20, taken);
    if (taken <= 0)
      return;
    standby = 1'b1;
    wait (sleep);
    repeat (20) @(posedge clk);
    clear_watch();
    watching = 1'b1;
    @(negedge clk) standby = 1'b0;
    wait (run && inj_en);
    @(injections);
    reference_shift = reference_shift - 12.0 * SelectMargin;
    wait_lock(LockCycles, taken);
    watching = 1'b0;
    read_status(state, lost, calibration_failed);
    check(coarse_misses >= 4, $sformatf("only %0d misses above the tracking gain", coarse_misses));
    check(!lost, $sformatf("loss of lock after %0d misses above the tracking gain", coarse_misses));
    check(taken > 0, "no lock after the misses");
    $display("%s: %0d misses above the tracking gain, lock after %0d cycles", case_name, coarse_misses, taken);
  endtask

  // each cause from lock: misses, a long run of equal decisions, a railed code and a wrong divider count
  task automatic clear_loss();
    write_register(Status, 32'h2);
  endtask

  task automatic wait_loss(input int limit, output int taken);
    int  start;
    int  state;
    bit  lost;
    bit  calibration_failed;
    start = cycle;
    taken = -1;
    while (cycle - start < limit) begin
      read_status(state, lost, calibration_failed);
      if (lost) begin
        taken = cycle - start;
        break;
      end
    end
  endtask

  task automatic loss_by_misses();
    int taken;
    begin_case("loss_by_misses");
    start_and_lock(20, taken);
    if (taken <= 0)
      return;
    repeat (100) @(posedge clk);
    clear_loss();
    clear_watch();
    watching = 1'b1;
    reference_shift = reference_shift - 8.0 * SelectMargin;
    wait_loss(64, taken);
    watching = 1'b0;
    check(taken > 0, $sformatf("no loss of lock after %0d misses", watched_misses));
    check(watched_misses >= 4, $sformatf("loss with %0d misses", watched_misses));
    $display("%s: loss %0d cycles after the step, %0d misses", case_name, taken, watched_misses);
  endtask

  task automatic loss_by_run();
    int taken;
    begin_case("loss_by_run");
    start_and_lock(20, taken);
    if (taken <= 0)
      return;
    repeat (100) @(posedge clk);
    clear_loss();
    clear_watch();
    watching = 1'b1;
    // one percent slower reference, several codes at 2^-8 code a decision
    reference_period = reference_period * 1.01;
    wait_loss(400, taken);
    watching = 1'b0;
    check(taken >= 120 && taken <= 200, $sformatf("loss %0d cycles after a frequency step", taken));
    check(watched_misses == 0, $sformatf("%0d misses in a run of early decisions", watched_misses));
    $display("%s: loss %0d cycles after the step", case_name, taken);
  endtask

  // override at the tracking gain near a rail, with the reference moved so that the code must pass it
  int expected_checks = 0;

  task automatic loss_by_rail(input bit top);
    int  railed_before;
    int  taken;
    int  at_band;
    real start_code;
    real target;
    begin_case(top ? "loss_by_rail_127" : "loss_by_rail_0");
    // The modulator reaches the rail once the code is within two codes of it, which the model flags. The lock
    // code lies within 0.4 code of the integer rail, so that at 2^-8 code a decision the rail comes before the
    // run of 128 equal decisions.
    railed_before = model.code_failures;
    at_band = 2;
    start_code = top ? 126.7 : 1.3;
    target = frequency(at_band, top ? 126.9 : 1.1, temperature);
    reference_period = 20.0 * 1000.0 / target;
    configure(20);
    write_register(Override, {4'd0, 4'(TrackingGain), 5'd0, 3'(at_band), 1'b0, 15'(int'(start_code * 256.0))});
    write_register(Control, 32'h5);
    wait_lock(LockCycles, taken);
    check(taken > 0, "no lock near the rail");
    if (taken <= 0)
      return;
    clear_loss();
    target = frequency(at_band, top ? 128.5 : -0.5, temperature);
    reference_period = 20.0 * 1000.0 / target;
    wait_loss(400, taken);
    $display("%s: loss %0d cycles after the step, code %.3f", case_name, taken, integrator_code());
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    expected_checks += model.code_failures - railed_before;
    check(taken > 0 && taken < 120, $sformatf("loss %0d cycles after the code was sent past the rail", taken));
  endtask

  task automatic loss_by_count();
    int taken;
    begin_case("loss_by_count");
    start_and_lock(20, taken);
    if (taken <= 0)
      return;
    repeat (100) @(posedge clk);
    clear_loss();
    clear_watch();
    watching = 1'b1;
    divider_stuck = 1'b1;
    wait_loss(700, taken);
    divider_stuck = 1'b0;
    watching = 1'b0;
    check(taken > 0, "no loss of lock with the divider output stuck");
    check(watched_misses == 0, $sformatf("%0d misses with only the divider output stuck", watched_misses));
    $display("%s: loss %0d cycles after the divider output stuck", case_name, taken);
  endtask

  // standby through the register keeps band and code and wakes without a calibration
  task automatic standby_retention();
    int          taken;
    logic [31:0] asleep;
    logic [31:0] later;
    logic [6:0]  held_code;
    logic [2:0]  held_band;
    begin_case("standby_retention");
    start_and_lock(20, taken);
    if (taken <= 0)
      return;
    repeat (300) @(posedge clk);
    write_register(Control, 32'h9);
    wait (sleep);
    repeat (2) @(posedge clk);
    read_register(Readback, asleep);
    held_code = code;
    held_band = band;
    clear_watch();
    watching = 1'b1;
    repeat (200) begin
      @(posedge clk);
      check(code == held_code && band == held_band && !run && sleep, "band or code moved, or the loop ran in standby");
    end
    watching = 1'b0;
    check(watched == 0, $sformatf("%0d injections in standby", watched));
    read_register(Readback, later);
    check(later[18:0] == asleep[18:0], $sformatf("READBACK %h early in standby, %h 200 cycles on", asleep, later));
    calibration_seen = 1'b0;
    write_register(Control, 32'h1);
    wait_lock(LockCycles, taken);
    check(taken > 0 && !calibration_seen, "no lock without calibration after the wake");
    repeat (300) @(posedge clk);
    check(band == asleep[18:16], "band changed over standby");
    check(magnitude(integrator_code() - real'(asleep[14:0]) / 256.0) <= 0.5,
          $sformatf("code %.3f after the wake against %.3f asleep", integrator_code(), real'(asleep[14:0]) / 256.0));
    $display("%s: band %0d code %.3f kept, lock %0d cycles after the wake", case_name, asleep[18:16],
             real'(asleep[14:0]) / 256.0, taken);
  endtask

  real heat_start;
  real cool_start;
  real fastest;
  real slowest;

  int relock_band;
  int relock_highest;

  initial begin
    heat_start = CornerTemperature + DriftStep <= HighestTemperature ? CornerTemperature
                                                                      : CornerTemperature - DriftStep;
    cool_start = CornerTemperature - DriftStep >= LowestTemperature ? CornerTemperature
                                                                     : CornerTemperature + DriftStep;
    // the model bench's run: both drifts from the highest or lowest code that the search selects in a band
    if ($value$plusargs("relock_band=%d", relock_band)) begin
      if (!$value$plusargs("relock_highest=%d", relock_highest))
        $fatal(1, "+relock_band needs +relock_highest");
      relock_from_extreme(relock_band, relock_highest != 0, heat_start, heat_start + DriftStep, "relock_heated");
      relock_from_extreme(relock_band, relock_highest != 0, cool_start, cool_start - DriftStep, "relock_cooled");
      $display("model checks failed: code_in_range %0d, miss_when_slow %0d, lock_held %0d", model.code_failures,
               model.miss_failures, model.lock_drops);
      $display("model checks failed: wake %0d, divider_ratio %0d, select_before_edge %0d", model.early_releases,
               model.bad_ratios, model.too_late_selects);
      failures += check_failures;
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $finish;
    end

    register_access();
    for (int n = 12; n <= 20; n++)
      cold_start(n);
    new_divider();
    for (int b = 1; b <= 7; b++)
      if (frequency(b, real'(TrialCode), CornerTemperature) >= 3.0
          && frequency(b, real'(TrialCode), CornerTemperature) <= 5.0) begin
        band_overlap(b, 1.003, $sformatf("overlap_band%0d_above", b));
        band_overlap(b, 0.997, $sformatf("overlap_band%0d_below", b));
        break;
      end
    fastest = frequency(0, 127.0, CornerTemperature);
    slowest = frequency(7, 0.0, CornerTemperature);
    impossible_search(1.1 * fastest, "search_above_band0");
    impossible_search(0.9 * slowest, "search_below_band7");
    for (int k = 0; k < 8; k++)
      handoff_phase(k);
    relock_after_drift(heat_start, heat_start + DriftStep, 20, NominalPeriod, "relock_heated");
    relock_after_drift(cool_start, cool_start - DriftStep, 20, NominalPeriod, "relock_cooled");
    miss_blanking();
    loss_by_misses();
    loss_by_run();
    loss_by_rail(1'b1);
    loss_by_rail(1'b0);
    loss_by_count();
    standby_retention();
    check(expected_checks > 0, "the model's code check never fired in the rail cases");
    check(check_failures == expected_checks, $sformatf("%0d model checks failed, %0d of them in the rail cases",
                                                       check_failures, expected_checks));
    $display("model checks failed: code_in_range %0d, miss_when_slow %0d, lock_held %0d", model.code_failures,
             model.miss_failures, model.lock_drops);
    $display("model checks failed: wake %0d, divider_ratio %0d, select_before_edge %0d", model.early_releases,
             model.bad_ratios, model.too_late_selects);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
