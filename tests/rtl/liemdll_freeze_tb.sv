`timescale 1ps / 1ps

module liemdll_freeze_tb;

  localparam int FreezeEdges = 26;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [19:0] digital_out;
  int          edges = 0;
  int          run_edge = 0;
  int          live_edge = 0;

  always #2000 clk = !clk;

  liemdll_cosim #(
    .BAND(2), .CODE(91 * 256), .GAIN(9), .HOLD_CYCLES(12), .FREEZE_EDGES(FreezeEdges), .DONE_CYCLES(200)
  ) wrapper (
    .digital_in({clk, rst_n, 1'b1, 1'b0, 1'b0}),
    .digital_out
  );

  initial #5000 rst_n = 1'b1;

  // the edge after which run rose, and the first edge at which the integrator takes a decision
  always @(posedge clk) begin
    edges++;
    if (wrapper.run && run_edge == 0)
      run_edge = edges - 1;
    if (wrapper.ctrl.integrator.enable && live_edge == 0)
      live_edge = edges;
    if (edges == 60) begin
      $display("run_edge = %0d", run_edge);
      $display("live_after_run = %0d", live_edge - run_edge);
      $finish;
    end
  end

endmodule
