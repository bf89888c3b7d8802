module liemdll_dsm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [14:0] code,
  output logic [6:0]  dac_code,
  output logic        changing
);

  // Second-order error feedback. The output is the input less the truncation error shaped by (1 - z^-1)^2,
  // so it stays within two codes of the input and the four codes at each end of the DAC are headroom.
  logic [7:0]         error1;
  logic [7:0]         error2;
  logic signed [16:0] sum;
  logic signed [8:0]  level;
  logic [6:0]         clipped;
  logic [6:0]         rounded;

  assign sum = $signed({2'b00, code}) + $signed({8'd0, error1, 1'b0}) - $signed({9'd0, error2});
  assign level = sum[16:8];

  // level spans -1 to 129
  assign clipped = level[8] ? 7'd0 : (level[7] ? 7'd127 : level[6:0]);

  // off, the output is the input rounded to the nearest code
  assign rounded = (&code[14:8]) ? 7'd127 : code[14:8] + {6'd0, code[7]};

  // the output takes a new code at this edge
  assign changing = (enable ? clipped : rounded) != dac_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error1 <= '0;
      error2 <= '0;
      dac_code <= '0;
    end else if (!enable) begin
      error1 <= '0;
      error2 <= '0;
      dac_code <= rounded;
    end else begin
      error1 <= sum[7:0];
      error2 <= error1;
      dac_code <= clipped;
    end
  end

endmodule
