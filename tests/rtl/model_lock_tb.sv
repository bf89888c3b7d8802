`timescale 1ps / 1fs

// The controller started from OVERRIDE (band, code and gain), closed around the loop model. One line per framed
// injection.
module model_lock_tb #(
  parameter int  BAND = 0,
  parameter int  CODE = 64 * 256,
  parameter int  GAIN = 3,
  parameter int  P = 5,
  parameter int  S = 0,
  parameter real STEP_PS = 40.0,
  parameter int  STEP_CYCLE = 1,
  parameter int  CYCLES = 96,
  parameter real GAIN_SCALE = 1.0,
  parameter real GAIN_CENTER = 0.0,
  parameter real RETURN_SLOPE = 0.0,
  parameter real BYPASS_FALL_TIME = 0.0,
  parameter int  FORCE_GAIN = -1,
  parameter int  FORCE_CYCLE = 0
);

`include "liemdll_parameters.svh"

  localparam int Period = 4000;
  localparam logic [5:0] Control = 6'd0;
  localparam logic [5:0] Divider = 6'd1;
  localparam logic [5:0] Override = 6'd4;
  localparam logic [5:0] Timing = 6'd5;

  logic        clk;
  logic        rst_n;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        sleep;
  logic        lock;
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
  real        reference_shift;
  real        edge_error;
  real        select_margin;
  logic       select_timed;
  int         injections;
  real        ring_frequency;
  int         check_failures;

  liemdll_ctrl ctrl (
    .clk,
    .rst_n,
    .standby(1'b0),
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

  liemdll_model #(
    .GAIN_SCALE(GAIN_SCALE),
    .GAIN_CENTER(GAIN_CENTER),
    .RETURN_SLOPE(RETURN_SLOPE),
    .BYPASS_FALL_TIME(BYPASS_FALL_TIME)
  ) model (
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
    .temperature(CornerTemperature),
    .reference_period(4000.0),
    .reference_shift,
    .divider_stuck(1'b0),
    .edge_error,
    .select_margin,
    .select_timed,
    .injections,
    .ring_frequency,
    .check_failures
  );

`include "liemdll_apb.svh"

  // An asynchronous reset acts on its falling edge, so it starts high. The bias waits the corner's wake count,
  // then the handoff starts tracking from OVERRIDE.
  initial begin
    logic error;
    rst_n = 1'b1;
    reference_shift = 0.0;
    #100 rst_n = 1'b0;
    #400 rst_n = 1'b1;
    apb_write(Divider, {26'd0, 2'(S), 1'b0, 3'(P)}, error);
    apb_write(Timing, {12'd0, 4'd1, 1'b0, 7'd4, 8'(WakeCycles)}, error);
    apb_write(Override, {4'd0, 4'(GAIN), 5'd0, 3'(BAND), 1'b0, 15'(CODE)}, error);
    apb_write(Control, 32'h5, error);
  end

  // the reference moves late at framed injection STEP_CYCLE, the first by default
  initial begin
    @(posedge model.running);
    if (STEP_CYCLE > 1)
      wait (injections == STEP_CYCLE - 1);
    reference_shift = STEP_PS;
  end

  // the integrator and its step held at FORCE_GAIN from the falling edge after framed injection FORCE_CYCLE, as
  // the transistor loop bench does after its check step, with the sequencer's wait held over two edges
  initial begin
    if (FORCE_GAIN >= 0) begin
      wait (injections == FORCE_CYCLE);
      @(negedge clk);
      force ctrl.integrator.gain = 4'(FORCE_GAIN);
      force ctrl.integrator.stepped_gain = 4'(FORCE_GAIN);
      // the sequencer's wait over the next two edges, as the loop bench's wrapper holds it
      force ctrl.sequencer.stepped = 1'b1;
      @(negedge clk);
      release ctrl.sequencer.stepped;
    end
  end

  initial
    $display("cycle,error_ps,margin_ps,select_timed,miss,gain,code,dac_code,frequency_ghz");

  // the controller's state is printed after it has taken this edge
  always @(injections) begin
    #1;
    $display("%0d,%.4f,%.4f,%0d,%0d,%0d,%.6f,%0d,%.6f", injections, edge_error, select_margin, select_timed, miss,
             ctrl.gain, real'(ctrl.integrator_code) / 256.0, code, ring_frequency);
    if (injections >= CYCLES) begin
      $display("check_failures = %0d", check_failures);
      $finish;
    end
  end

endmodule
