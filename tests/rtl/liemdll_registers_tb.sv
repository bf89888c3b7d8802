`timescale 1ps / 1ps

module liemdll_registers_tb;

  localparam int Period = 4000;
  localparam logic [5:0] Control = 6'd0;
  localparam logic [5:0] Divider = 6'd1;
  localparam logic [5:0] Status = 6'd2;
  localparam logic [5:0] Readback = 6'd3;
  localparam logic [5:0] Override = 6'd4;
  localparam logic [5:0] Timing = 6'd5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        enable;
  logic        recalibrate;
  logic        override_mode;
  logic        standby_request;
  logic [2:0]  p;
  logic [1:0]  s;
  logic        divider_changed;
  logic [2:0]  override_band;
  logic [14:0] override_code;
  logic [3:0]  override_gain;
  logic [7:0]  wake_cycles;
  logic [6:0]  drift_codes;
  logic [3:0]  first_gain;
  logic        lock = 1'b0;
  logic        loss = 1'b0;
  logic        calibration_failed = 1'b0;
  logic [2:0]  state = 3'd0;
  logic [2:0]  band = 3'd0;
  logic [14:0] code = '0;
  logic [3:0]  gain = '0;
  int          failures = 0;
  int          checks = 0;
  int          recalibrations = 0;
  int          divider_changes = 0;

  always #(Period / 2) clk = !clk;

  liemdll_registers registers (.*);

  `include "liemdll_apb.svh"

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  task automatic expect_read(input logic [5:0] address, input logic [31:0] expected, input string what);
    logic [31:0] data;
    logic        error;
    apb_read(address, data, error);
    check(data === expected && !error, $sformatf("%s: read %h error %b, expected %h", what, data, error, expected));
  endtask

  task automatic expect_write(input logic [5:0] address, input logic [31:0] data, input bit refused,
                              input string what);
    logic error;
    apb_write(address, data, error);
    check(error === refused, $sformatf("%s: pslverr %b", what, error));
  endtask

  always @(posedge clk) begin
    if (recalibrate) recalibrations++;
    if (divider_changed) divider_changes++;
  end

  initial begin
    #1 rst_n = 1'b0;
    #(Period) rst_n = 1'b1;

    // reset values
    check(pready === 1'b1 && pslverr === 1'b0 && prdata === 32'd0, "bus idle after reset");
    expect_read(Control, 32'h0, "CONTROL reset");
    expect_read(Divider, 32'h05, "DIVIDER reset P 5 S 0");
    expect_read(Status, 32'h0, "STATUS reset");
    expect_read(Readback, 32'h0, "READBACK reset");
    expect_read(Override, 32'h0100_4000, "OVERRIDE reset");
    expect_read(Timing, 32'h0001_0410, "TIMING reset");
    check(!enable && !override_mode && !standby_request && p == 3'd5 && s == 2'd0, "fields after reset");
    check(wake_cycles == 8'd16 && drift_codes == 7'd4 && first_gain == 4'd1, "timing fields after reset");

    // read back every writable register
    expect_write(Control, 32'hffff_fffd, 1'b0, "CONTROL write");
    expect_read(Control, 32'h0000_000d, "CONTROL reads back, recalibrate reads 0");
    check(enable && override_mode && standby_request, "CONTROL fields");
    expect_write(Control, 32'h0, 1'b0, "CONTROL clear");
    check(!enable && !override_mode && !standby_request, "CONTROL fields cleared");
    expect_write(Override, 32'hfff5_a5a5, 1'b0, "OVERRIDE write");
    expect_read(Override, 32'h0f05_25a5, "OVERRIDE reads back");
    check(override_code == 15'h25a5 && override_band == 3'd5 && override_gain == 4'hf, "OVERRIDE fields");
    expect_write(Timing, 32'hfffa_b3c4, 1'b0, "TIMING write");
    expect_read(Timing, 32'h000a_33c4, "TIMING reads back");
    check(wake_cycles == 8'hc4 && drift_codes == 7'h33 && first_gain == 4'ha, "TIMING fields");

    // recalibrate clears itself
    recalibrations = 0;
    expect_write(Control, 32'h3, 1'b0, "recalibrate");
    repeat (3) @(posedge clk);
    check(recalibrations == 1, $sformatf("recalibrate pulsed %0d times", recalibrations));
    check(enable, "enable kept with recalibrate");

    // divider: every valid N, then the refused ones
    divider_changes = 0;
    for (int n = 12; n <= 20; n++) begin
      expect_write(Divider, 32'((n / 4) | ((n % 4) << 4)), 1'b0, $sformatf("N = %0d accepted", n));
      check(p == 3'(n / 4) && s == 2'(n % 4), $sformatf("N = %0d sets P %0d S %0d", n, p, s));
      expect_read(Divider, 32'((n / 4) | ((n % 4) << 4)), $sformatf("N = %0d reads back", n));
    end
    check(divider_changes == 9, $sformatf("%0d divider changes for 9 new N", divider_changes));
    expect_write(Divider, 32'h05, 1'b0, "N = 20 again");
    check(divider_changes == 9, "the same N is no change");
    expect_write(Divider, 32'h31, 1'b1, "P 1 S 3 refused, S > P and N = 7");
    expect_write(Divider, 32'h32, 1'b1, "P 2 S 3 refused, S > P");
    expect_write(Divider, 32'h02, 1'b1, "P 2 S 0 refused, N = 8");
    expect_write(Divider, 32'h15, 1'b1, "P 5 S 1 refused, N = 21");
    expect_write(Divider, 32'h06, 1'b1, "P 6 refused, N = 24");
    expect_write(Divider, 32'h07, 1'b1, "P 7 refused, N = 28");
    check(p == 3'd5 && s == 2'd0 && divider_changes == 9, "a refused N leaves the divider alone");

    // unmapped addresses, and READBACK is read-only
    for (int address = 6; address < 64; address += 9) begin
      logic [31:0] data;
      logic        error;
      expect_write(6'(address), 32'hffff_ffff, 1'b1, $sformatf("write to unmapped %0d", address));
      apb_read(6'(address), data, error);
      check(error && data == 32'd0, $sformatf("read of unmapped %0d: error %b data %h", address, error, data));
    end
    expect_write(Readback, 32'hffff_ffff, 1'b1, "write to READBACK");

    // read-only status and readback follow their inputs
    lock = 1'b1;
    calibration_failed = 1'b1;
    state = 3'd5;
    code = 15'h1234;
    band = 3'd6;
    gain = 4'd9;
    expect_read(Status, 32'h0000_0055, "STATUS fields");
    expect_read(Readback, 32'h0906_1234, "READBACK fields");
    lock = 1'b0;
    calibration_failed = 1'b0;
    state = 3'd0;

    // loss of lock is sticky and cleared by writing one
    @(negedge clk) loss = 1'b1;
    @(negedge clk) loss = 1'b0;
    repeat (3) @(posedge clk);
    expect_read(Status, 32'h2, "loss of lock sticky");
    expect_write(Status, 32'h0, 1'b0, "STATUS write of zero");
    expect_read(Status, 32'h2, "writing zero keeps loss of lock");
    expect_write(Status, 32'h2, 1'b0, "STATUS write one to clear");
    expect_read(Status, 32'h0, "loss of lock cleared");

    // pready never falls
    check(pready === 1'b1, "pready high");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
