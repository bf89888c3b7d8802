`timescale 1ps / 1ps

// Bench wrapper of the logic for d_cosim. One input and one output vector, most significant bit first,
// since vlnggen reorders separate ports. The presets, the frozen integrator, the free-running ring (injection
// held off), the trace and done are bench-only.
module liemdll_cosim #(
  parameter int BAND = 0,
  parameter int CODE = 0,
  parameter int GAIN = 0,
  parameter int P = 5,
  parameter int S = 0,
  parameter int HOLD_CYCLES = 12,
  parameter bit FREEZE = 1'b0,
  parameter int FREEZE_EDGES = 0,
  parameter bit FREE_RUN = 1'b0,
  parameter bit LIVE_START = 1'b0,
  parameter int DONE_CYCLES = 18,
  parameter int COARSE_PS = 0,
  parameter int COARSE_GAIN = 3,
  parameter TRACE = ""
) (
  input  logic [4:0]  digital_in,
  output logic [19:0] digital_out
);

  localparam logic [3:0] TrackingGain = 4'd11;
  localparam logic [3:0] FineGain = 4'd6;
  localparam logic [5:0] Control = 6'd0;
  localparam logic [5:0] Divider = 6'd1;
  localparam logic [5:0] Override = 6'd4;
  localparam logic [5:0] Timing = 6'd5;

  // Four writes of two cycles each, the sequencer's start and the two cycles of the handoff take 11 rising
  // edges, and the wake count fills the rest of the hold, so that run rises on the falling edge after rising
  // edge HOLD_CYCLES from the reset release.
  localparam int Overhead = 11;
  localparam int WakeCycles = HOLD_CYCLES - Overhead;
  localparam logic [14:0] PresetCode = 15'(CODE);
  localparam logic [6:0] RoundedCode = (&PresetCode[14:8]) ? 7'd127 : PresetCode[14:8] + {6'd0, PresetCode[7]};

  logic        clk;
  logic        rst_n;
  logic        early;
  logic        miss;
  logic        div_out;
  logic [3:0]  step;
  logic [1:0]  write_index;
  logic        psel;
  logic        penable;
  logic [5:0]  paddr;
  logic [31:0] pwdata;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        sleep;
  logic        lock;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [6:0]  ctrl_code;
  logic [2:0]  ctrl_band;
  logic [2:0]  ctrl_p;
  logic [1:0]  ctrl_s;
  logic        ctrl_relock;
  logic        ctrl_run;
  logic        ctrl_inj_en;
  logic [6:0]  dithered_code;
  logic [6:0]  held_code;
  logic        clocked;
  logic        configured;
  logic        shown;
  logic [6:0]  code;
  logic [2:0]  band;
  logic [2:0]  p;
  logic [1:0]  s;
  logic        relock;
  logic        run;
  logic        inj_en;
  logic        logic_ran;
  logic        done = 1'b0;
  int          tracking = 0;
  int          run_edges = 0;

  assign {clk, rst_n, early, miss, div_out} = digital_in;
  // hold is run inverted, the active-high reset of the divider and retime
  assign digital_out = {code, band, p, s, relock, run, !run, inj_en && !FREE_RUN, done};

  initial begin
    if (HOLD_CYCLES < Overhead + 1 || WakeCycles > 255)
      $fatal(1, "liemdll_cosim: HOLD_CYCLES = %0d outside %0d to %0d", HOLD_CYCLES, Overhead + 1, Overhead + 255);
  end

  // configuration writes after reset: divider, override, timing, then enable with override
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      step <= '0;
    else if (!step[3])
      step <= step + 4'd1;
  end

  assign psel = !step[3];
  assign penable = step[0];
  assign write_index = step[2:1];

  always_comb begin
    case (write_index)
      2'd0: begin
        paddr = Divider;
        pwdata = 32'({2'(S), 1'b0, 3'(P)});
      end
      2'd1: begin
        paddr = Override;
        pwdata = {4'd0, 4'(GAIN), 5'd0, 3'(BAND), 1'b0, PresetCode};
      end
      2'd2: begin
        paddr = Timing;
        pwdata = {12'd0, 4'd1, 1'b0, 7'd4, 8'(WakeCycles)};
      end
      default: begin
        paddr = Control;
        pwdata = 32'h5;
      end
    endcase
  end

  liemdll_ctrl ctrl (
    .clk,
    .rst_n,
    .standby(1'b0),
    .early,
    .miss,
    .div_out,
    .psel,
    .penable,
    .pwrite(1'b1),
    .paddr,
    .pwdata,
    .prdata,
    .pready,
    .pslverr,
    .code(ctrl_code),
    .band(ctrl_band),
    .p(ctrl_p),
    .s(ctrl_s),
    .inj_en(ctrl_inj_en),
    .relock(ctrl_relock),
    .run(ctrl_run),
    .sleep,
    .lock
  );

  // The deck starts awake and biased at the preset, with the ring held and the filter nodes at the preset code.
  // Until the handoff raises inj_en, the outputs stay at the levels of that state, so the writes and the logic's
  // sleep and bias start never reach the DAC and its filter. A modulator of its own dithers the held code below
  // a quarter code a decision, as the logic does from the handoff on, and shows the rounded preset before the
  // first reference edge.
  liemdll_dsm held_modulator (
    .clk,
    .rst_n,
    .enable(!(4'(GAIN) < FineGain)),
    .code(PresetCode),
    .dac_code(dithered_code),
    /* verilator lint_off PINCONNECTEMPTY */
    .changing()
    /* verilator lint_on PINCONNECTEMPTY */
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clocked <= 1'b0;
      configured <= 1'b0;
    end else begin
      clocked <= 1'b1;
      if (ctrl_inj_en)
        configured <= 1'b1;
    end
  end

  assign held_code = clocked ? dithered_code : RoundedCode;

  assign shown = configured || ctrl_inj_en;
  // A live start holds the rounded preset with the filter resistor bypassed until the logic's run, so that
  // the filter nodes settle from the start's kick in the bypassed time constant and not in some seven reference
  // cycles of the filter's.
  assign code = shown ? ctrl_code : (LIVE_START ? RoundedCode : held_code);
  assign band = shown ? ctrl_band : 3'(BAND);
  assign p = shown ? ctrl_p : 3'(P);
  assign s = shown ? ctrl_s : 2'(S);
  assign relock = shown ? ctrl_relock : (LIVE_START || 4'(GAIN) < FineGain);
  // With LIVE_START the deck's ring runs injected at the preset from the start, so that the cycles of the
  // writes serve as held cycles of a running ring, until the logic's own run takes over.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      logic_ran <= 1'b0;
    else if (shown && ctrl_run)
      logic_ran <= 1'b1;
  end

  assign run = (LIVE_START && !logic_ran) || (shown && ctrl_run);
  assign inj_en = (LIVE_START && !logic_ran) || (shown && ctrl_inj_en);

  // The calibration runs hold the integrator at its preset, and the run started in lock holds it for its
  // first FREEZE_EDGES reference edges with the logic's run high. The force is on the sequencer's settled flop, not on a
  // net: a released flop keeps the forced value until its next clock edge in both simulators, while Verilator
  // shows a released net only when its driver next changes. The flop is let go one edge early for that edge.
  initial begin
    if (FREEZE || FREEZE_EDGES > 0)
      force ctrl.sequencer.settled = 1'b0;
  end

  // let go on the falling edge, so that no rising edge races it
  always @(posedge clk)
    if (shown && ctrl_run)
      run_edges <= run_edges + 1;

  always @(negedge clk)
    if (!FREEZE && FREEZE_EDGES > 0 && run_edges == FREEZE_EDGES - 1)
      release ctrl.sequencer.settled;

  // From the first falling edge after COARSE_PS the integrator is held at COARSE_GAIN, its step too, so that a
  // reversal does not halve it, for the decisions at one code each that the model is compared on. The
  // sequencer's wait is held over the next two edges, since whether the modulator's last dithered code left a
  // wait depends on its phase, which the model does not share; the decisions then start on the third edge.
  logic coarse_forced = 1'b0;
  logic wait_released = 1'b0;

  always @(negedge clk) begin
    if (COARSE_PS > 0 && $time >= 64'(COARSE_PS) && !coarse_forced) begin
      force ctrl.integrator.gain = 4'(COARSE_GAIN);
      force ctrl.integrator.stepped_gain = 4'(COARSE_GAIN);
      force ctrl.sequencer.stepped = 1'b1;
      coarse_forced <= 1'b1;
    end else if (coarse_forced && !wait_released) begin
      release ctrl.sequencer.stepped;
      wait_released <= 1'b1;
    end
  end

  // done once the gain has been at the tracking gain for DONE_CYCLES edges, so the bench can stop
  always @(posedge clk) begin
    if (ctrl.gain == TrackingGain && run)
      tracking <= tracking + 1;
    if (tracking + 1 >= DONE_CYCLES && ctrl.gain == TrackingGain && run)
      done <= 1'b1;
  end

  // per-edge trace: the inputs as sampled and the integrator before the edge updates it
  integer trace_file = 0;

  // The bench checks its log for this line to know that the logic ran. The delay makes Verilator build its
  // timing support, so that d_cosim advances the logic's time, which the trace reads.
  initial begin
    #1;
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
