`timescale 1ps / 1ps

module liemdll_reset_tb;

  localparam int Period = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [6:0]  code;
  logic [2:0]  band;
  logic [2:0]  p;
  logic [1:0]  s;
  logic        inj_en;
  logic        relock;
  logic        run;
  logic        sleep;
  logic        lock;
  int          unknown_outputs = 0;

  liemdll_ctrl ctrl (
    .clk, .rst_n, .standby(1'b0), .early(1'b0), .miss(1'b0), .div_out(1'b0),
    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(6'd0), .pwdata(32'd0),
    .prdata, .pready, .pslverr, .code, .band, .p, .s, .inj_en, .relock, .run, .sleep, .lock
  );

  // every output bit that is X or Z counts
  task automatic count_unknown(input string when);
    logic [58:0] outputs;
    outputs = {prdata, pready, pslverr, code, band, p, s, inj_en, relock, run, sleep, lock};
    foreach (outputs[i]) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknown_outputs++;
        $display("unknown output bit %0d %s", i, when);
      end
    end
  endtask

  initial begin
    #(Period / 8) rst_n = 1'b0;
    #(Period / 8);
    count_unknown("in reset, before any clock");
    #(Period / 4) rst_n = 1'b1;
    #(Period / 4);
    count_unknown("after reset, before any clock");
    clk = 1'b1;
    #(Period / 2);
    clk = 1'b0;
    #(Period / 4);
    count_unknown("after one clock");
    if (!sleep || run || inj_en || lock)
      $display("FAIL: not idle after reset: sleep %b run %b inj_en %b lock %b", sleep, run, inj_en, lock);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
