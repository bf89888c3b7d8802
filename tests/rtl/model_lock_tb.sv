`timescale 1ps / 1fs

// The present controller with presets, closed around the loop model. One line per framed injection.
module model_lock_tb #(
  parameter int  BAND = 0,
  parameter int  CODE = 64 * 256,
  parameter int  GAIN = 3,
  parameter int  P = 5,
  parameter int  S = 0,
  parameter int  HOLD_CYCLES = 2,
  parameter real STEP_PS = 40.0,
  parameter int  STEP_CYCLE = 1,
  parameter int  CYCLES = 96,
  parameter real GAIN_SCALE = 1.0
);

`include "liemdll_parameters.svh"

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
  real        reference_shift;
  real        edge_error;
  real        select_margin;
  logic       select_timed;
  int         injections;
  real        ring_frequency;
  int         check_failures;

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

  liemdll_model #(
    .GAIN_SCALE(GAIN_SCALE)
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
    .sleep(1'b0),
    .lock(1'b0),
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

  // an asynchronous reset acts on its falling edge, so it starts high
  initial begin
    rst_n = 1'b1;
    reference_shift = 0.0;
    #100 rst_n = 1'b0;
    #400 rst_n = 1'b1;
  end

  // the reference moves late at framed injection STEP_CYCLE, the first by default
  initial begin
    @(posedge model.running);
    if (STEP_CYCLE > 1)
      wait (injections == STEP_CYCLE - 1);
    reference_shift = STEP_PS;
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
