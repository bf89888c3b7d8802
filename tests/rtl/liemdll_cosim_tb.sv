`timescale 1ps / 1ps

// The bench wrapper: a frozen integrator holds its preset, the trace has a line an edge, and done rises
// after DONE_CYCLES edges at the tracking gain.
module liemdll_cosim_tb #(
  parameter TRACE = ""
);

  localparam int Period = 4000;
  localparam int Preset = 60 * 256 + 64;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b1;
  logic [19:0] frozen_out;
  logic [19:0] free_out;
  int          failures = 0;
  int          checks = 0;

  always #(Period / 2) clk = !clk;

  liemdll_cosim #(.CODE(Preset), .GAIN(9), .HOLD_CYCLES(2), .FREEZE(1'b1), .TRACE(TRACE)) frozen (
    .digital_in({clk, rst_n, early, 1'b0, 1'b0}), .digital_out(frozen_out)
  );

  liemdll_cosim #(.CODE(Preset), .GAIN(9), .HOLD_CYCLES(2), .DONE_CYCLES(5)) free (
    .digital_in({clk, rst_n, early, 1'b0, 1'b0}), .digital_out(free_out)
  );

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  initial begin
    int done_edge;
    #1 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    done_edge = 0;
    for (int edge_count = 1; edge_count <= 16; edge_count++) begin
      @(posedge clk);
      #1;
      // outputs: code band p s relock run hold inj_en done
      check(frozen_out[1] == frozen_out[3] && frozen_out[2] == !frozen_out[3], "inj_en follows run, hold is !run");
      if (free_out[0] && done_edge == 0) done_edge = edge_count;
    end
    check(frozen.ctrl.integrator_code == 15'(Preset), "frozen integrator holds its preset");
    check(free.ctrl.integrator_code < 15'(Preset), "free integrator follows the early decisions");
    check(frozen_out[3] && free_out[3], "both released");
    // released at edge 3, so the tracking gain is seen from edge 4 on and the fifth such edge is edge 8
    check(done_edge == 8, $sformatf("done at edge %0d, expected 8", done_edge));
    check(!frozen_out[0] || done_edge != 0, "done only after the tracking edges");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "wrapper testbench failed");
    $finish;
  end

endmodule
