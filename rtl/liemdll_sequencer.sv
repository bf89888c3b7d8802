module liemdll_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        override_mode,
  input  logic        standby,
  input  logic        recalibrate,
  input  logic        divider_changed,
  input  logic [2:0]  override_band,
  input  logic [14:0] override_code,
  input  logic [3:0]  override_gain,
  input  logic [7:0]  wake_cycles,
  input  logic [6:0]  drift_codes,
  input  logic [3:0]  first_gain,
  input  logic        search_done,
  input  logic        search_failed,
  input  logic [2:0]  search_band,
  input  logic [14:0] search_code,
  input  logic        loss,
  input  logic [14:0] code,
  input  logic [3:0]  next_gain,
  input  logic        coarse,
  input  logic        changing,
  output logic [2:0]  state,
  output logic        calibrating,
  output logic        search_start,
  output logic        load,
  output logic [14:0] load_code,
  output logic [3:0]  load_gain,
  output logic        decide,
  output logic        tracking,
  output logic        modulate,
  output logic        calibration_failed,
  output logic [2:0]  band,
  output logic        sleep,
  output logic        relock,
  output logic        run,
  output logic        inj_en
);

  localparam logic [2:0] Idle = 3'd0;
  localparam logic [2:0] Bias = 3'd1;
  localparam logic [2:0] Calibrate = 3'd2;
  localparam logic [2:0] Handoff = 3'd3;
  localparam logic [2:0] Track = 3'd4;
  localparam logic [2:0] Standby = 3'd5;
  localparam logic [2:0] Failed = 3'd6;

  // a step of a quarter code or more is gain index 5 or lower
  localparam logic [3:0] FineGain = 4'd6;

  logic [2:0]  next_state;
  logic [7:0]  elapsed;
  logic        wait_over;
  logic        pending;
  logic        armed;
  logic        settled;
  logic        stepped;
  logic        woken;
  logic [15:0] raised;
  logic [14:0] preset_code;
  logic        resumed;

  // A wake from standby finds the ring stopped with sel high, so it goes from the bias straight to tracking and
  // the ring restarts on the edge wake_cycles after sleep fell; a start from idle calibrates or hands off first.
  assign wait_over = elapsed + (resumed && !pending ? 8'd2 : 8'd1) >= wake_cycles;
  assign woken = state == Standby && !standby;

  always_comb begin
    next_state = state;
    if (!enable) begin
      next_state = Idle;
    end else begin
      case (state)
        Idle:      next_state = Bias;
        Bias:      if (wait_over) next_state = pending ? Calibrate : !resumed ? Handoff : standby ? Standby : Track;
        Calibrate: if (search_failed) next_state = Failed;
                   else if (search_done) next_state = Handoff;
        Handoff:   if (standby) next_state = Standby;
                   else if (elapsed == 8'd1) next_state = Track;
        Track:     if (pending) next_state = Calibrate;
                   else if (standby) next_state = Standby;
        Standby:   if (!standby) next_state = Bias;
        Failed:    if (pending) next_state = Bias;
        default:   next_state = Idle;
      endcase
    end
  end

  // integrator presets: the override on enable, the drift preset toward fast on wake, the trial code while
  // calibrating
  assign raised = {1'b0, code} + {1'b0, drift_codes, 8'd0};
  assign preset_code = raised[15] ? 15'h7fff : raised[14:0];

  always_comb begin
    load = 1'b0;
    load_code = search_code;
    load_gain = first_gain;
    if (enable && state == Idle && override_mode) begin
      load = 1'b1;
      load_code = override_code;
      load_gain = override_gain;
    end else if (enable && woken) begin
      load = 1'b1;
      load_code = preset_code;
    end else if (state == Calibrate) begin
      load = 1'b1;
    end
  end

  // a new N or a recalibration during the search starts it again
  assign calibrating = state == Calibrate;
  assign search_start = next_state == Calibrate && (state != Calibrate || recalibrate || divider_changed);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Idle;
      elapsed <= '0;
      pending <= 1'b0;
      calibration_failed <= 1'b0;
      band <= '0;
      sleep <= 1'b1;
      relock <= 1'b0;
      inj_en <= 1'b0;
      resumed <= 1'b0;
    end else begin
      state <= next_state;
      elapsed <= next_state == state ? elapsed + 8'd1 : '0;

      // a calibration is due after an enable without override, a recalibration, a new N or a loss of lock
      if (next_state == Idle)
        pending <= 1'b0;
      else if (state == Idle)
        pending <= !override_mode;
      else if (next_state == Calibrate)
        pending <= 1'b0;
      else if (recalibrate || divider_changed || (loss && !override_mode))
        pending <= 1'b1;

      if (next_state == Calibrate)
        calibration_failed <= 1'b0;
      else if (next_state == Failed)
        calibration_failed <= 1'b1;

      if (enable && state == Idle && override_mode)
        band <= override_band;
      else if (state == Calibrate)
        band <= search_band;

      sleep <= next_state == Idle || next_state == Standby || next_state == Failed;
      // Injection waits for the second handoff cycle, after run has fallen, so that no divider count of the
      // free-running ring frames an edge at an arbitrary reference phase.
      inj_en <= (state == Handoff && next_state == Handoff) || next_state == Track || next_state == Standby;
      case (next_state)
        Bias, Calibrate: relock <= 1'b1;
        Handoff, Track:  relock <= next_gain < FineGain;
        default:         relock <= 1'b0;
      endcase

      if (state == Standby)
        resumed <= 1'b1;
      else if (state != Bias)
        resumed <= 1'b0;
    end
  end

  // The release leaves on the falling reference edge, so the retime's hold clears on the next rising one and
  // the ring restarts from the reference, never in a race with the edge that clocked the logic.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      run <= 1'b0;
    else
      run <= state == Calibrate || state == Track;
  end

  // The ring restarts on the first reference edge after the release and the next one is the first framed
  // injection, whose decision is read one edge later (settled).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed <= 1'b0;
      settled <= 1'b0;
      stepped <= 1'b0;
    end else begin
      armed <= state == Track && next_state == Track;
      settled <= armed && next_state == Track;
      stepped <= changing;
    end
  end

  // While coarse, the decision read at the edge after the DAC code changed was made on the old code, so the
  // integrator skips it; a step that leaves the rounded code alone costs no wait.
  assign tracking = state == Track && settled;
  assign decide = tracking && !(coarse && stepped);
  assign modulate = (state == Handoff || state == Track) && !coarse;

endmodule
