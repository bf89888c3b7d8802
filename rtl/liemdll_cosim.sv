`timescale 1ps / 1ps

// One input and one output vector, most significant bit first, since vlnggen reorders separate ports.
module liemdll_cosim #(
  parameter int BAND = 0,
  parameter int CODE = 0,
  parameter int GAIN = 0,
  parameter int P = 5,
  parameter int S = 0,
  parameter int HOLD_CYCLES = 4,
  parameter bit FREEZE = 1'b0,
  parameter TRACE = ""
) (
  input  logic [4:0]  digital_in,
  output logic [17:0] digital_out
);

  logic       clk;
  logic       rst_n;
  logic       early;
  logic       miss;
  logic       div_out;
  logic [6:0] code;
  logic [2:0] band;
  logic [2:0] p;
  logic [1:0] s;
  logic       relock;
  logic       run;

  assign {clk, rst_n, early, miss, div_out} = digital_in;
  // hold is run inverted, the active-high reset of the divider and retime
  assign digital_out = {code, band, p, s, relock, run, !run};

  liemdll_ctrl #(
    .PRESET_BAND(3'(BAND)),
    .PRESET_CODE(15'(CODE)),
    .PRESET_GAIN(4'(GAIN)),
    .PRESET_P(3'(P)),
    .PRESET_S(2'(S)),
    .HOLD_CYCLES(8'(HOLD_CYCLES))
  ) ctrl (
    .clk,
    .rst_n,
    .early,
    .miss,
    .freeze(FREEZE),
    .div_out,
    .code,
    .band,
    .p,
    .s,
    .relock,
    .run
  );

  // per-edge trace: the inputs as sampled and the integrator before the edge updates it
  integer trace_file = 0;

  // the bench checks its log for this line to know that the logic ran
  initial begin
    $display("liemdll_cosim: logic running");
    if (TRACE != "") begin
      trace_file = $fopen(TRACE, "w");
      $fdisplay(trace_file, "time_ps,early,miss,integrator_code,gain,dac_code,relock,run");
    end
  end

  always @(posedge clk) begin
    if (trace_file != 0)
      $fdisplay(trace_file, "%0t,%0d,%0d,%0d,%0d,%0d,%0d,%0d", $time, early, miss,
                ctrl.integrator_code, ctrl.gain, code, relock, run);
  end

endmodule
