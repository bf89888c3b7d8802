`timescale 1ps / 1ps

// The bench wrapper: the presets reach the logic by its registers, run rises on the falling edge after rising
// edge HOLD_CYCLES, a frozen integrator holds its preset, the trace has a line an edge, and done rises after
// DONE_CYCLES edges at the tracking gain.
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

  liemdll_cosim #(.CODE(Preset), .GAIN(11), .HOLD_CYCLES(12), .FREEZE(1'b1), .TRACE(TRACE)) frozen (
    .digital_in({clk, rst_n, early, 1'b0, 1'b0}), .digital_out(frozen_out)
  );

  liemdll_cosim #(.CODE(Preset), .GAIN(11), .HOLD_CYCLES(12), .DONE_CYCLES(5)) free (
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
    int released;
    #1 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    done_edge = 0;
    released = 0;
    for (int edge_count = 1; edge_count <= 26; edge_count++) begin
      @(posedge clk);
      #1;
      // outputs: code band p s relock run hold inj_en done
      check(frozen_out[2] == !frozen_out[3] && (frozen_out[1] || !frozen_out[3]), "hold is !run, inj_en with run");
      if (edge_count < 10)
        check((frozen_out[19:13] == 7'd60 || frozen_out[19:13] == 7'd61) && frozen_out[12:10] == 3'd0 && frozen_out[9:7] == 3'd5 &&
              frozen_out[6:5] == 2'd0 && !frozen_out[4] && !frozen_out[1],
              $sformatf("held levels during the configuration at edge %0d", edge_count));
      @(negedge clk);
      #1;
      if (frozen_out[3] && released == 0) released = edge_count;
      if (free_out[0] && done_edge == 0) done_edge = edge_count;
    end
    check(released == 12, $sformatf("run rose after edge %0d, expected 12", released));
    check(frozen.ctrl.integrator_code == 15'(Preset), "frozen integrator holds its preset");
    check(free.ctrl.integrator_code < 15'(Preset), "free integrator follows the early decisions");
    check(frozen_out[3] && free_out[3], "both released");
    check(frozen.ctrl.band == 3'd0 && frozen.ctrl.p == 3'd5 && frozen.ctrl.s == 2'd0,
          "band and divider written to the logic");
    // released at edge 12, so the tracking gain is seen from edge 13 on and the fifth such edge is edge 17
    check(done_edge == 17, $sformatf("done at edge %0d, expected 17", done_edge));
    check(!frozen_out[0] || done_edge != 0, "done only after the tracking edges");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "wrapper testbench failed");
    $finish;
  end

endmodule
