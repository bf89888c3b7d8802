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
  input  logic       freeze,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic       div_out,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [6:0] code,
  output logic [2:0] band,
  output logic [2:0] p,
  output logic [1:0] s,
  output logic       relock,
  output logic       run
);

  logic [7:0]  held;
  logic        armed;
  // the integrator's registered code is read only by the co-simulation trace
  /* verilator lint_off UNUSEDSIGNAL */
  logic [14:0] integrator_code;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [14:0] next_code;
  logic [3:0]  gain;

  assign band = PRESET_BAND;
  assign p = PRESET_P;
  assign s = PRESET_S;

  // hold, then release the divider and retime on a reference edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held <= '0;
      run <= 1'b0;
      armed <= 1'b0;
    end else begin
      armed <= run;
      if (!run) begin
        if (held >= HOLD_CYCLES)
          run <= 1'b1;
        else
          held <= held + 8'd1;
      end
    end
  end

  // The decision sampled at the edge after the release belongs to the edge that released the ring,
  // which was not a framed injection, so the integrator waits one more cycle (armed).
  liemdll_integrator #(
    .RESET_CODE(PRESET_CODE),
    .RESET_GAIN(PRESET_GAIN)
  ) integrator (
    .clk,
    .rst_n,
    .load(!run),
    .preset_code(PRESET_CODE),
    .preset_gain(PRESET_GAIN),
    .enable(armed && !freeze),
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
    .code(next_code),
    .dac_code(code)
  );

  // filter bypass while the gain is above 1 code per decision (index 0 to 2)
  assign relock = gain < 4'd3;

endmodule
