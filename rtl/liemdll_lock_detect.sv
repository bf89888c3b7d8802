module liemdll_lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tracking,
  input  logic        early,
  input  logic        miss,
  input  logic [3:0]  gain,
  input  logic [6:0]  integer_code,
  input  logic        count_done,
  input  logic [13:0] count,
  output logic        measure,
  output logic        lock,
  output logic        loss
);

  localparam logic [3:0]  TrackingGain = 4'd11;
  localparam logic [4:0]  CleanDecisions = 5'd16;
  localparam logic [4:0]  MostMisses = 5'd4;
  localparam logic [7:0]  LongestRun = 8'd128;
  localparam logic [13:0] WindowCount = 14'd256;

  logic        fine;
  logic        late;
  logic        railed;
  logic [14:0] misses;
  logic [15:0] next_misses;
  logic [4:0]  miss_count;
  logic [7:0]  run_length;
  logic [7:0]  next_run_length;
  logic        last_late;
  logic [4:0]  clean;
  logic [4:0]  next_clean;
  logic        watching;
  logic        wrong_count;
  logic        lost;

  // the miss count and the run length are blanked above the tracking gain
  assign fine = gain >= TrackingGain;
  assign late = miss || !early;
  assign railed = integer_code == 7'd0 || integer_code == 7'd127;

  // misses over the last 16 decisions
  assign next_misses = fine ? {misses, miss} : '0;

  always_comb begin
    miss_count = '0;
    for (int i = 0; i < 16; i++)
      miss_count = miss_count + {4'd0, next_misses[i]};
  end

  // equal decisions in a row
  always_comb begin
    if (!fine)
      next_run_length = '0;
    else if (run_length != 8'd0 && late == last_late && run_length != LongestRun)
      next_run_length = run_length + 8'd1;
    else if (run_length != 8'd0 && late == last_late)
      next_run_length = run_length;
    else
      next_run_length = 8'd1;
  end

  // divider count over a window of 256 reference cycles, one count of slack
  assign measure = tracking && !watching;
  assign wrong_count = watching && count_done && (count + 14'd1 < WindowCount || count > WindowCount + 14'd1);

  assign lost = tracking && (miss_count >= MostMisses || next_run_length == LongestRun || railed || wrong_count);

  // decisions at the tracking gain with no miss and no railed code
  assign next_clean = (!fine || miss || railed) ? '0 : (clean == CleanDecisions ? clean : clean + 5'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      misses <= '0;
      run_length <= '0;
      last_late <= 1'b0;
      clean <= '0;
      watching <= 1'b0;
      lock <= 1'b0;
      loss <= 1'b0;
    end else begin
      loss <= lost;
      last_late <= late;
      if (!tracking || lost) begin
        misses <= '0;
        run_length <= '0;
        clean <= '0;
        watching <= 1'b0;
        lock <= 1'b0;
      end else begin
        misses <= next_misses[14:0];
        run_length <= next_run_length;
        clean <= next_clean;
        if (next_clean == CleanDecisions)
          lock <= 1'b1;
        if (measure)
          watching <= 1'b1;
        else if (count_done)
          watching <= 1'b0;
      end
    end
  end

endmodule
