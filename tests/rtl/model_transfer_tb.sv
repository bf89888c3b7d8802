`timescale 1ps / 1fs

// The controller tracking from OVERRIDE around the loop model, with the reference phase moved by a sine. One line
// per framed injection.
module model_transfer_tb #(
  parameter real         CYCLE_JITTER = 0.0,
  parameter int unsigned JITTER_SEED = 32'h9e3779b9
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
  logic        early;
  logic        miss;
  logic        div_out;
  logic [6:0]  code;
  logic [2:0]  band;
  logic [2:0]  p;
  logic [1:0]  s;
  logic        relock;
  logic        run;
  logic        inj_en;
  real         reference_shift;
  real         edge_error;
  real         select_margin;
  logic        select_timed;
  int          injections;
  real         ring_frequency;
  int          check_failures;

  int  start_band;
  int  start_code;
  int  divider_p;
  int  divider_s;
  int  modulation_cycles;
  int  cycles;
  real amplitude;

  initial begin
    if (!($value$plusargs("band=%d", start_band) && $value$plusargs("code=%d", start_code)
          && $value$plusargs("p=%d", divider_p) && $value$plusargs("s=%d", divider_s)
          && $value$plusargs("amplitude_ps=%f", amplitude)
          && $value$plusargs("modulation_cycles=%d", modulation_cycles)
          && $value$plusargs("cycles=%d", cycles))) begin
      $display("model_transfer_tb: needs +band +code +p +s +amplitude_ps +modulation_cycles +cycles");
      $fatal(1);
    end
    if (modulation_cycles < 2 || cycles < 1 || start_code < 0 || start_code >= 128 * 256) begin
      $display("model_transfer_tb: bad modulation_cycles %0d, cycles %0d or code %0d", modulation_cycles, cycles,
               start_code);
      $fatal(1);
    end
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
    .CYCLE_JITTER(CYCLE_JITTER),
    .JITTER_SEED(JITTER_SEED)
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

  // Gain index 15 is held to the tracking gain by the integrator, so tracking starts at its last step with the
  // modulator on.
  initial begin
    logic error;
    rst_n = 1'b1;
    reference_shift = 0.0;
    #100 rst_n = 1'b0;
    #400 rst_n = 1'b1;
    apb_write(Divider, {26'd0, 2'(divider_s), 1'b0, 3'(divider_p)}, error);
    apb_write(Timing, {12'd0, 4'd1, 1'b0, 7'd4, 8'(WakeCycles)}, error);
    apb_write(Override, {4'd0, 4'd15, 5'd0, 3'(start_band), 1'b0, 15'(start_code)}, error);
    apb_write(Control, 32'h5, error);
  end

  // reference phase modulation, each value taken at the next reference edge
  int reference_edges;

  initial begin
    reference_edges = 0;
    @(posedge model.running);
    forever begin
      reference_shift = amplitude * $sin(6.283185307179586 * real'(reference_edges) / real'(modulation_cycles));
      reference_edges++;
      @(posedge clk);
      #1;
    end
  end

  initial
    $display("cycle,reference_ps,error_ps,jitter_ps,select_timed,miss,gain");

  always @(injections) begin
    #1;
    $display("%0d,%.4f,%.6f,%.6f,%0d,%0d,%0d", injections, model.reference, edge_error, model.edge_jitter,
             select_timed, miss, ctrl.gain);
    if (injections >= cycles) begin
      $display("check_failures = %0d", check_failures);
      $finish;
    end
  end

endmodule
