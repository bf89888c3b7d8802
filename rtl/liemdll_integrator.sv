module liemdll_integrator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [14:0] preset_code,
  input  logic [3:0]  preset_gain,
  input  logic        enable,
  input  logic        early,
  input  logic        miss,
  output logic [14:0] code,
  output logic [14:0] next_code,
  output logic [3:0]  gain,
  output logic [3:0]  next_gain
);

  // gain index 0 is 8 codes per decision, each index halves it down to 2^-6 code
  localparam logic [3:0]  TrackingGain = 4'd11;
  localparam logic [14:0] FullScale = 15'h7fff;

  logic        late;
  logic        last_late;
  logic        have_last;
  logic        next_last_late;
  logic        next_have_last;
  logic [3:0]  stepped_gain;
  logic [14:0] step;
  logic [15:0] raised;
  logic [14:0] raised_code;
  logic [14:0] lowered_code;

  // a miss means the reference came before the select opened, so the ring is slow
  assign late = miss || !early;

  assign stepped_gain = (have_last && late != last_late && gain < TrackingGain) ? gain + 4'd1 : gain;
  assign step = 15'd2048 >> stepped_gain;
  assign raised = {1'b0, code} + {1'b0, step};
  assign raised_code = raised[15] ? FullScale : raised[14:0];
  assign lowered_code = (code < step) ? '0 : code - step;

  always_comb begin
    next_code = code;
    next_gain = gain;
    next_last_late = last_late;
    next_have_last = have_last;
    if (load) begin
      next_code = preset_code;
      next_gain = (preset_gain > TrackingGain) ? TrackingGain : preset_gain;
      next_have_last = 1'b0;
    end else if (enable) begin
      next_gain = stepped_gain;
      next_last_late = late;
      next_have_last = 1'b1;
      next_code = late ? raised_code : lowered_code;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
      gain <= '0;
      last_late <= 1'b0;
      have_last <= 1'b0;
    end else begin
      code <= next_code;
      gain <= next_gain;
      last_late <= next_last_late;
      have_last <= next_have_last;
    end
  end

endmodule
