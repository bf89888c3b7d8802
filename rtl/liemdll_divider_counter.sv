module liemdll_divider_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div_out,
  input  logic        start,
  input  logic        long_window,
  output logic        done,
  output logic [13:0] count
);

  // a window of 2048 reference cycles counts 3.5 a code, 256 is the lock check
  localparam logic [10:0] LongLast = 11'd2047;
  localparam logic [10:0] ShortLast = 11'd255;

  logic [13:0] ring_binary;
  logic [13:0] ring_next;
  logic [13:0] ring_gray;
  logic [13:0] gray_meta;
  logic [13:0] gray_sync;
  logic [13:0] binary;
  logic [13:0] first;
  logic [10:0] elapsed;
  logic        long;
  logic        busy;

  // ring domain
  // Reset leaves while run is low, so the divider is held and div_out does not toggle.
  assign ring_next = ring_binary + 14'd1;

  always_ff @(posedge div_out or negedge rst_n) begin
    if (!rst_n) begin
      ring_binary <= '0;
      ring_gray <= '0;
    end else begin
      ring_binary <= ring_next;
      ring_gray <= ring_next ^ (ring_next >> 1);
    end
  end

  // Only one bit of the Gray count moves at each div_out edge, so a sample taken while it moves is the count
  // before or after that edge, even when div_out runs faster than clk.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= ring_gray;
      gray_sync <= gray_meta;
    end
  end

  // gray to binary
  always_comb begin
    for (int i = 0; i < 14; i++)
      binary[i] = ^(gray_sync >> i);
  end

  // window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= '0;
      elapsed <= '0;
      long <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        first <= binary;
        elapsed <= '0;
        long <= long_window;
        busy <= 1'b1;
      end else if (busy) begin
        elapsed <= elapsed + 11'd1;
        if (elapsed == (long ? LongLast : ShortLast)) begin
          count <= binary - first;
          done <= 1'b1;
          busy <= 1'b0;
        end
      end
    end
  end

endmodule
