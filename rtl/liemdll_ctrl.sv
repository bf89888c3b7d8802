module liemdll_ctrl #(
  parameter logic [2:0]  PRESET_BAND = '0,
  parameter logic [14:0] PRESET_CODE = 15'(64 * 256),
  parameter logic [3:0]  PRESET_GAIN = '0,
  parameter logic [2:0]  PRESET_P = 3'd5,
  parameter logic [1:0]  PRESET_S = '0,
  parameter logic [7:0]  HOLD_CYCLES = 8'd4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       miss,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic       div_out,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [6:0] code,
  output logic [2:0] band,
  output logic [2:0] p,
  output logic [1:0] s,
  output logic       relock,
  output logic       run,
  output logic       inj_en
);

  // a step of a quarter code or more is gain index 5 or lower
  localparam logic [3:0] FineGain = 4'd6;

  logic [7:0]  held;
  logic        running;
  logic        armed;
  logic        settled;
  logic        coarse;
  logic        stepped;
  logic        changing;
  logic        decide;
  // the registered code is read by the benches only
  /* verilator lint_off UNUSEDSIGNAL */
  logic [14:0] integrator_code;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [14:0] next_code;
  logic [3:0]  gain;

  assign band = PRESET_BAND;
  assign p = PRESET_P;
  assign s = PRESET_S;

  // hold, then release the ring
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held <= '0;
      running <= 1'b0;
      armed <= 1'b0;
      settled <= 1'b0;
    end else begin
      armed <= running;
      settled <= armed;
      if (!running) begin
        if (held >= HOLD_CYCLES)
          running <= 1'b1;
        else
          held <= held + 8'd1;
      end
    end
  end

  // The release leaves on the falling reference edge, so the retime's hold clears on the next rising one and
  // the ring restarts from the reference, never in a race with the edge that clocked the logic.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      run <= 1'b0;
    else
      run <= running;
  end

  // injection follows the release until the sequencer takes it over
  assign inj_en = run;

  // While coarse, the decision read at the edge after the DAC code changed was made on the old code, so the
  // integrator skips it; a step that leaves the rounded code alone costs no wait.
  assign coarse = gain < FineGain;
  assign decide = settled && !(coarse && stepped);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      stepped <= 1'b0;
    else
      stepped <= changing;
  end

  // The ring restarts on the first reference edge after the release and the next one is the first framed
  // injection, whose decision is read one edge later (settled).
  liemdll_integrator #(
    .RESET_CODE(PRESET_CODE),
    .RESET_GAIN(PRESET_GAIN)
  ) integrator (
    .clk,
    .rst_n,
    .load(!running),
    .preset_code(PRESET_CODE),
    .preset_gain(PRESET_GAIN),
    .enable(decide),
    .early,
    .miss,
    .code(integrator_code),
    .next_code,
    .gain
  );

  // the modulator takes the code being registered, so the DAC follows a decision one cycle sooner
  liemdll_dsm #(
    .RESET_CODE(PRESET_CODE)
  ) modulator (
    .clk,
    .rst_n,
    .enable(!coarse),
    .code(next_code),
    .dac_code(code),
    .changing
  );

  // filter resistor bypassed while coarse
  assign relock = coarse;

endmodule
