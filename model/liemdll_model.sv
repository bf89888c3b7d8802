`timescale 1ps / 1fs

// Times are in ps and frequencies in GHz. The corner's parameters come from liemdll_parameters.svh, which
// model/parameters.py writes from the block benches; the include path picks the corner.
module liemdll_model #(
  parameter real         GAIN_SCALE = 1.0,
  parameter real         GAIN_CENTER = 0.0,
  parameter real         RETURN_SLOPE = 0.0,
  parameter real         BYPASS_FALL_TIME = 0.0,
  parameter int unsigned SEED = 32'h2545f491,
  parameter real         CYCLE_JITTER = 0.0,
  parameter int unsigned JITTER_SEED = 32'h9e3779b9
) (
  output logic       clk,
  output logic       early,
  output logic       miss,
  output logic       div_out,
  input  logic [6:0] code,
  input  logic [2:0] band,
  input  logic [2:0] p,
  input  logic [1:0] s,
  input  logic       inj_en,
  input  logic       relock,
  input  logic       run,
  input  logic       sleep,
  input  logic       lock,
  input  real        temperature,
  input  real        reference_period,
  input  real        reference_shift,
  input  logic       divider_stuck,
  output real        edge_error,
  output real        select_margin,
  output logic       select_timed,
  output int         injections,
  output real        ring_frequency,
  output int         check_failures
);

`include "liemdll_parameters.svh"
`include "liemdll_tuning.svh"

  localparam real OffCode = -DacUnits[0] / (DacUnits[1] - DacUnits[0]);
  // the select opens a fixed delay after the ring's falling edge before the framed one
  localparam real SelectDelay = 500.0 / SelectFrequency - SelectMargin;
  localparam int  HistoryDepth = 4;

  // dac filter
  real filter_code;
  real filter_time;
  real filter_target;
  real time_constant;

  function automatic real filtered_code();
    return filter_target + (filter_code - filter_target) * $exp(-($realtime - filter_time) / time_constant);
  endfunction

  initial begin
    filter_code = OffCode;
    filter_time = 0.0;
    filter_target = OffCode;
    time_constant = FilterTime;
  end

  // a run starts with the filter settled at the code of the first reference edge, as a preset would leave it
  initial begin
    @(posedge clk);
    filter_code = sleep ? OffCode : real'(code);
    filter_target = filter_code;
    filter_time = $realtime;
  end

  // the sleeping DAC carries no current
  always @(code, relock, sleep) begin
    filter_code = filtered_code();
    filter_time = $realtime;
    filter_target = sleep ? OffCode : real'(code);
    // The bypassed DAC settles from a one-code fall more slowly than from a rise, and BYPASS_FALL_TIME, when
    // set, gives the fall its own time constant.
    if (!relock)
      time_constant = FilterTime;
    else if (BYPASS_FALL_TIME > 0.0 && filter_target < filter_code)
      time_constant = BYPASS_FALL_TIME;
    else
      time_constant = BypassTime;
  end

  function automatic real frequency_now();
    return band_frequency(int'(band), dac_units(GAIN_CENTER + GAIN_SCALE * (filtered_code() - GAIN_CENTER)
                                                + drift_codes(int'(band), temperature)));
  endfunction

  // reference source and refbuf
  real last_rise;
  real next_rise;
  real applied_shift;

  initial begin
    clk = 1'b0;
    last_rise = -1.0e9;
    applied_shift = 0.0;
    next_rise = 1000.0;
    forever begin
      #(next_rise - $realtime) clk = 1'b1;
      last_rise = $realtime;
      #(reference_period / 2.0) clk = 1'b0;
      next_rise = last_rise + reference_period + (reference_shift - applied_shift);
      applied_shift = reference_shift;
      if (next_rise < $realtime + 1.0)
        next_rise = $realtime + 1.0;
    end
  end

  // bias and filter wake; a run that starts awake counts as woken long before
  real sleep_fall;

  initial sleep_fall = -1.0e12;

  always @(negedge sleep)
    sleep_fall = $realtime;

  function automatic logic awake();
    return !sleep && $realtime - sleep_fall >= (real'(WakeCycles) - 0.5) * reference_period;
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // fb as the detector sees it: the ring's own rising edges and the falls after them
  real own_rise [HistoryDepth];
  real own_fall [HistoryDepth];
  int  newest;

  initial begin
    for (int k = 0; k < HistoryDepth; k++) begin
      own_rise[k] = -1.0e9;
      own_fall[k] = -1.0e9;
    end
    newest = 0;
  end

  task automatic record_rise(real rise, real fall);
    newest = (newest + 1) % HistoryDepth;
    own_rise[newest] = rise;
    own_fall[newest] = fall;
  endtask

  // ring period noise, white and Gaussian, from its own fixed-seed generator; edge_jitter is the noise that the
  // last framed edge carried
  int unsigned jitter_state;
  real         accumulated_jitter;
  real         edge_jitter;

  initial begin
    jitter_state = JITTER_SEED;
    accumulated_jitter = 0.0;
  end

  function automatic real uniform();
    jitter_state = jitter_state ^ (jitter_state << 13);
    jitter_state = jitter_state ^ (jitter_state >> 17);
    jitter_state = jitter_state ^ (jitter_state << 5);
    return (real'(jitter_state) + 0.5) / 4294967296.0;
  endfunction

  function automatic real period_noise();
    real radius;
    if (CYCLE_JITTER == 0.0)
      return 0.0;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return CYCLE_JITTER * radius * $cos(6.283185307179586 * uniform());
  endfunction

  // ring, divider and retime
  logic ring;
  logic running;
  int   edge_count;
  int   modulus;
  int   too_late_selects;
  int   early_releases;
  int   bad_ratios;
  int   miss_failures;
  real  edge_time;
  real  period;
  real  own;
  real  noise;
  real  open;
  real  reference;
  real  injected;

  initial begin
    ring = 1'b0;
    running = 1'b0;
    miss = 1'b0;
    div_out = 1'b0;
    select_timed = 1'b0;
    injections = 0;
    edge_error = 0.0;
    edge_jitter = 0.0;
    select_margin = 0.0;
    ring_frequency = 0.0;
    too_late_selects = 0;
    early_releases = 0;
    bad_ratios = 0;
    miss_failures = 0;
    forever begin
      // stopped with sel high, divider and retime in reset
      running = 1'b0;
      ring = 1'b0;
      miss = 1'b0;
      div_out = 1'b0;
      wait (run && !sleep);
      @(posedge clk);
      if (!(run && !sleep))
        continue;
      wake: assert (awake())
        else begin
          early_releases++;
          $display("liemdll_model: check wake failed at %0t ps, the ring was released %0d ps after sleep fell",
                   $realtime, int'($realtime - sleep_fall));
        end
      if (!awake()) begin
        while (run && !sleep && !awake())
          @(posedge clk);
        if (!(run && !sleep))
          continue;
      end

      // the ring restarts on this reference edge, which begins a count
      running = 1'b1;
      edge_time = $realtime;
      ring = 1'b1;
      edge_count = 0;
      modulus = 4 * int'(p) + int'(s);
      div_out = 1'b1;
      accumulated_jitter = 0.0;
      period = 1000.0 / frequency_now();
      record_rise(edge_time, edge_time + period / 2.0);

      while (run && !sleep) begin
        ring_frequency = frequency_now();
        period = 1000.0 / ring_frequency;
        noise = period_noise();
        accumulated_jitter += noise;
        own = edge_time + period + noise;
        #(edge_time + period / 2.0 - $realtime) ring = 1'b0;
        open = own - period / 2.0 + SelectDelay;

        if (edge_count == modulus - 1 && inj_en && open < own) begin
          // framed edge: the select opens, then the reference or the select injects
          record_rise(own, own + period / 2.0);
          #(open - $realtime);
          // the miss flop reads the reference on the rising select
          if (clk) begin
            reference = last_rise;
            injected = open;
          end else begin
            // an injection that leaves part of the ring's own error, the return map's slope, on the next cycle
            reference = next_rise;
            injected = next_rise + RETURN_SLOPE * (own - next_rise);
            if (injected < $realtime)
              injected = $realtime;
          end
          edge_error = own - reference;
          edge_jitter = accumulated_jitter;
          select_margin = reference - open;
          select_timed = clk;
          miss = clk;
          if (miss)
            miss_when_slow: assert (edge_error > 0.0)
              else begin
                miss_failures++;
                $display("liemdll_model: check miss_when_slow failed at %0t ps, edge error %f ps", $realtime,
                         edge_error);
              end
          // a late reference stalls n1, so fb stays high until the injected edge goes round
          if (own < injected)
            own_fall[newest] = injected + period / 2.0;
          #(injected - $realtime);
          injections++;
          edge_time = injected;
          accumulated_jitter = 0.0;
        end else begin
          // a framed edge whose select would open after it passes uninjected
          select_before_edge: assert (edge_count != modulus - 1 || !inj_en)
            else begin
              too_late_selects++;
              $display("liemdll_model: check select_before_edge failed at %0t ps, the select opens %0d fs late",
                       $realtime, int'(1000.0 * (open - own)));
            end
          record_rise(own, own + period / 2.0);
          #(own - $realtime);
          edge_time = own;
        end
        if (!(run && !sleep))
          break;

        ring = 1'b1;
        edge_count++;
        if (edge_count >= modulus) begin
          edge_count = 0;
          modulus = 4 * int'(p) + int'(s);
          divider_ratio: assert (int'(s) <= int'(p))
            else begin
              bad_ratios++;
              $display("liemdll_model: check divider_ratio failed at %0t ps, S = %0d above P = %0d", $realtime, s, p);
            end
          div_out = !divider_stuck;
        end else if (edge_count == modulus / 2) begin
          div_out = 1'b0;
        end
      end
    end
  end

  // bang-bang detector: fb sampled at the reference edge shifted by the offset
  int unsigned random_state;
  real sample_time;
  real nearest;
  logic fb_high;

  initial begin
    random_state = SEED;
    early = 1'b0;
  end

  always @(posedge clk) begin
    sample_time = $realtime + DetectorOffset;
    #(DetectorDelay);
    if (!running || sleep) begin
      early = 1'b0;
    end else begin
      fb_high = 1'b0;
      nearest = 1.0e9;
      for (int k = 0; k < HistoryDepth; k++) begin
        if (own_rise[k] <= sample_time && sample_time < own_fall[k])
          fb_high = 1'b1;
        if (magnitude(own_rise[k] - sample_time) < nearest)
          nearest = magnitude(own_rise[k] - sample_time);
        if (magnitude(own_fall[k] - sample_time) < nearest)
          nearest = magnitude(own_fall[k] - sample_time);
      end
      if (nearest < DetectorAperture / 2.0) begin
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        fb_high = random_state[0];
      end
      early = fb_high;
    end
  end

  // checks
  int  code_failures;
  int  lock_drops;
  logic lock_seen;
  logic disturbed;
  real last_temperature;
  real last_period;
  real last_shift;
  logic [4:0] last_divider;

  initial begin
    code_failures = 0;
    lock_drops = 0;
    lock_seen = 1'b0;
    disturbed = 1'b0;
    last_temperature = 0.0;
    last_period = 0.0;
    last_shift = 0.0;
    last_divider = '0;
  end

  // a railed code while injecting means the loop has run off the DAC
  always @(posedge clk)
    if (running && inj_en)
      code_in_range: assert (code > 7'd0 && code < 7'(TopCode))
        else begin
          code_failures++;
          $display("liemdll_model: check code_in_range failed at %0t ps, code %0d", $realtime, code);
        end

  // Lock may fall only after something moved the loop: sleep, a stopped ring, a change of temperature, of the
  // reference or of N, or a stuck divider output.
  always @(posedge clk) begin
    if (sleep || !run || divider_stuck || temperature != last_temperature || reference_period != last_period
        || reference_shift != last_shift || {p, s} != last_divider)
      disturbed = 1'b1;
    last_divider = {p, s};
    last_temperature = temperature;
    last_period = reference_period;
    last_shift = reference_shift;
    if (lock && !lock_seen) begin
      lock_seen = 1'b1;
      disturbed = 1'b0;
    end else if (!lock && lock_seen) begin
      lock_seen = 1'b0;
      lock_held: assert (disturbed)
        else begin
          lock_drops++;
          $display("liemdll_model: check lock_held failed at %0t ps, lock fell with the loop undisturbed",
                   $realtime);
        end
    end
  end

  assign check_failures = code_failures + miss_failures + lock_drops + early_releases + bad_ratios
                          + too_late_selects;

endmodule
