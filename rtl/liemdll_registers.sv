module liemdll_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        enable,
  output logic        recalibrate,
  output logic        override_mode,
  output logic        standby_request,
  output logic [2:0]  p,
  output logic [1:0]  s,
  output logic        divider_changed,
  output logic [2:0]  override_band,
  output logic [14:0] override_code,
  output logic [3:0]  override_gain,
  output logic [7:0]  wake_cycles,
  output logic [6:0]  drift_codes,
  output logic [3:0]  first_gain,
  input  logic        lock,
  input  logic        loss,
  input  logic        calibration_failed,
  input  logic [2:0]  state,
  input  logic [2:0]  band,
  input  logic [14:0] code,
  input  logic [3:0]  gain
);

  localparam logic [5:0] Control = 6'd0;
  localparam logic [5:0] Divider = 6'd1;
  localparam logic [5:0] Status = 6'd2;
  localparam logic [5:0] Readback = 6'd3;
  localparam logic [5:0] Override = 6'd4;
  localparam logic [5:0] Timing = 6'd5;

  logic       access;
  logic       write;
  logic       mapped;
  logic [2:0] new_p;
  logic [1:0] new_s;
  logic [4:0] new_n;
  logic       bad_divider;
  logic       error;
  logic       lost;

  assign access = psel && penable;
  assign mapped = paddr <= Timing;
  assign write = access && pwrite && mapped && !error;

  // N = 4P + S from 12 to 20 with S <= P
  assign new_p = pwdata[2:0];
  assign new_s = pwdata[5:4];
  assign new_n = {new_p, 2'b00} + {3'd0, new_s};
  assign bad_divider = {1'b0, new_s} > new_p || new_n < 5'd12 || new_n > 5'd20;

  assign error = !mapped || (pwrite && paddr == Divider && bad_divider) || (pwrite && paddr == Readback);
  assign pready = 1'b1;
  assign pslverr = access && error;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      recalibrate <= 1'b0;
      override_mode <= 1'b0;
      standby_request <= 1'b0;
      p <= 3'd5;
      s <= 2'd0;
      divider_changed <= 1'b0;
      override_band <= 3'd0;
      override_code <= 15'(64 * 256);
      override_gain <= 4'd1;
      wake_cycles <= 8'd16;
      drift_codes <= 7'd4;
      first_gain <= 4'd1;
      lost <= 1'b0;
    end else begin
      recalibrate <= 1'b0;
      divider_changed <= 1'b0;

      if (write && paddr == Control) begin
        enable <= pwdata[0];
        recalibrate <= pwdata[1];
        override_mode <= pwdata[2];
        standby_request <= pwdata[3];
      end

      if (write && paddr == Divider) begin
        p <= new_p;
        s <= new_s;
        divider_changed <= new_p != p || new_s != s;
      end

      if (write && paddr == Override) begin
        override_code <= pwdata[14:0];
        override_band <= pwdata[18:16];
        override_gain <= pwdata[27:24];
      end

      if (write && paddr == Timing) begin
        wake_cycles <= pwdata[7:0];
        drift_codes <= pwdata[14:8];
        first_gain <= pwdata[19:16];
      end

      // loss of lock is sticky until a one is written to it
      if (loss)
        lost <= 1'b1;
      else if (write && paddr == Status && pwdata[1])
        lost <= 1'b0;
    end
  end

  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        Control:  prdata = {28'd0, standby_request, override_mode, 1'b0, enable};
        Divider:  prdata = {26'd0, s, 1'b0, p};
        Status:   prdata = {25'd0, state, 1'b0, calibration_failed, lost, lock};
        Readback: prdata = {4'd0, gain, 5'd0, band, 1'b0, code};
        Override: prdata = {4'd0, override_gain, 5'd0, override_band, 1'b0, override_code};
        Timing:   prdata = {12'd0, first_gain, 1'b0, drift_codes, wake_cycles};
        default:  prdata = '0;
      endcase
    end
  end

endmodule
