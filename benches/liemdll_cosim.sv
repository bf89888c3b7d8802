`timescale 1ps / 1ps

// Bench wrapper of the logic for d_cosim. One input and one output vector, most significant bit first,
// since vlnggen reorders separate ports. The frozen integrator, the free-running ring (injection held off),
// the trace and done are bench-only.
module liemdll_cosim #(
  parameter int BAND = 0,
  parameter int CODE = 0,
  parameter int GAIN = 0,
  parameter int P = 5,
  parameter int S = 0,
  parameter int HOLD_CYCLES = 4,
  parameter bit FREEZE = 1'b0,
  parameter int FREEZE_EDGES = 0,
  parameter bit FREE_RUN = 1'b0,
  parameter int DONE_CYCLES = 18,
  parameter TRACE = ""
) (
  input  logic [4:0]  digital_in,
  output logic [19:0] digital_out
);

  localparam logic [3:0] TrackingGain = 4'd9;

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
  logic       inj_en;
  logic       done = 1'b0;
  int         tracking = 0;
  int         run_edges = 0;

  assign {clk, rst_n, early, miss, div_out} = digital_in;
  // hold is run inverted, the active-high reset of the divider and retime
  assign digital_out = {code, band, p, s, relock, run, !run, inj_en && !FREE_RUN, done};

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
    .div_out,
    .code,
    .band,
    .p,
    .s,
    .relock,
    .run,
    .inj_en
  );

  // the calibration runs hold the integrator at its preset, and the run started in lock holds it for its
  // first FREEZE_EDGES reference edges with run high
  initial begin
    if (FREEZE || FREEZE_EDGES > 0)
      force ctrl.integrator.enable = 1'b0;
  end

  // released on the falling edge, so that no rising edge races the release
  always @(posedge clk)
    if (run)
      run_edges <= run_edges + 1;

  always @(negedge clk)
    if (!FREEZE && FREEZE_EDGES > 0 && run_edges == FREEZE_EDGES)
      release ctrl.integrator.enable;

  // done once the gain has been at the tracking gain for DONE_CYCLES edges, so the bench can stop
  always @(posedge clk) begin
    if (ctrl.gain == TrackingGain && run)
      tracking <= tracking + 1;
    if (tracking + 1 >= DONE_CYCLES && ctrl.gain == TrackingGain && run)
      done <= 1'b1;
  end

  // per-edge trace: the inputs as sampled and the integrator before the edge updates it
  integer trace_file = 0;

  // the bench checks its log for this line to know that the logic ran
  initial begin
    $display("liemdll_cosim: logic running");
    if (TRACE != "") begin
      trace_file = $fopen(TRACE, "w");
      $fdisplay(trace_file, "time_ps,early,miss,integrator_code,gain,dac_code,relock,run,inj_en,decide");
    end
  end

  always @(posedge clk) begin
    if (trace_file != 0) begin
      $fdisplay(trace_file, "%0t,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d", $time, early, miss,
                ctrl.integrator_code, ctrl.gain, code, relock, run, inj_en, ctrl.integrator.enable);
      $fflush(trace_file);
    end
  end

endmodule
