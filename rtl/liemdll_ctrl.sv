module liemdll_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        standby,
  input  logic        early,
  input  logic        miss,
  input  logic        div_out,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [6:0]  code,
  output logic [2:0]  band,
  output logic [2:0]  p,
  output logic [1:0]  s,
  output logic        inj_en,
  output logic        relock,
  output logic        run,
  output logic        sleep,
  output logic        lock
);

  localparam logic [3:0] FineGain = 4'd6;

  logic        enable;
  logic        recalibrate;
  logic        override_mode;
  logic        standby_request;
  logic        divider_changed;
  logic [2:0]  override_band;
  logic [14:0] override_code;
  logic [3:0]  override_gain;
  logic [7:0]  wake_cycles;
  logic [6:0]  drift_codes;
  logic [3:0]  first_gain;
  logic [2:0]  state;
  logic        calibrating;
  logic        calibration_failed;
  logic        search_start;
  logic        search_measure;
  logic        search_done;
  logic        search_failed;
  logic [2:0]  search_band;
  logic [14:0] search_code;
  logic        search_dither;
  logic        lock_measure;
  logic        count_done;
  logic [13:0] count;
  logic        loss;
  logic        load;
  logic [14:0] load_code;
  logic [3:0]  load_gain;
  logic        decide;
  logic        tracking;
  logic        modulate;
  logic        coarse;
  logic        changing;
  logic [14:0] integrator_code;
  logic [14:0] next_code;
  logic [14:0] modulator_code;
  logic [3:0]  gain;
  logic [3:0]  next_gain;

  assign coarse = gain < FineGain;

  liemdll_registers registers (
    .clk,
    .rst_n,
    .psel,
    .penable,
    .pwrite,
    .paddr,
    .pwdata,
    .prdata,
    .pready,
    .pslverr,
    .enable,
    .recalibrate,
    .override_mode,
    .standby_request,
    .p,
    .s,
    .divider_changed,
    .override_band,
    .override_code,
    .override_gain,
    .wake_cycles,
    .drift_codes,
    .first_gain,
    .lock,
    .loss,
    .calibration_failed,
    .state,
    .band,
    .code(integrator_code),
    .gain
  );

  liemdll_sequencer sequencer (
    .clk,
    .rst_n,
    .enable,
    .override_mode,
    .standby(standby || standby_request),
    .recalibrate,
    .divider_changed,
    .override_band,
    .override_code,
    .override_gain,
    .wake_cycles,
    .drift_codes,
    .first_gain,
    .search_done,
    .search_failed,
    .search_band,
    .search_code,
    .loss,
    .code(integrator_code),
    .next_gain,
    .coarse,
    .changing,
    .state,
    .calibrating,
    .search_start,
    .load,
    .load_code,
    .load_gain,
    .decide,
    .tracking,
    .modulate,
    .calibration_failed,
    .band,
    .sleep,
    .relock,
    .run,
    .inj_en
  );

  // one counter serves the calibration windows and the lock check
  liemdll_divider_counter divider_counter (
    .clk,
    .rst_n,
    .div_out,
    .start(search_measure || lock_measure),
    .long_window(calibrating),
    .done(count_done),
    .count
  );

  liemdll_band_search band_search (
    .clk,
    .rst_n,
    .active(calibrating),
    .start(search_start),
    .count_done,
    .count,
    .measure(search_measure),
    .band(search_band),
    .code(search_code),
    .dither(search_dither),
    .done(search_done),
    .failed(search_failed)
  );

  liemdll_lock_detect lock_detect (
    .clk,
    .rst_n,
    .tracking,
    .early,
    .miss,
    .gain,
    .integer_code(integrator_code[14:8]),
    .count_done,
    .count,
    .measure(lock_measure),
    .lock,
    .loss
  );

  liemdll_integrator integrator (
    .clk,
    .rst_n,
    .load,
    .preset_code(load_code),
    .preset_gain(load_gain),
    .enable(decide),
    .early,
    .miss,
    .code(integrator_code),
    .next_code,
    .gain,
    .next_gain
  );

  // The modulator takes the code being registered, so the DAC follows a decision one cycle sooner. Asleep it is
  // given its own output, so the DAC holds the last dithered code rather than stepping to the rounded one, except
  // on the edge that loads a preset.
  assign modulator_code = (sleep && !load) ? {code, 8'd0} : next_code;

  liemdll_dsm modulator (
    .clk,
    .rst_n,
    .enable(modulate || search_dither),
    .code(modulator_code),
    .dac_code(code),
    .changing
  );

endmodule
