// APB transfers for the testbenches; the bus is driven at the falling edge and sampled a quarter period
// before the rising edge that completes the access

task automatic apb_write(input logic [5:0] address, input logic [31:0] data, output logic error);
  @(negedge clk);
  psel = 1'b1;
  penable = 1'b0;
  pwrite = 1'b1;
  paddr = address;
  pwdata = data;
  @(negedge clk);
  penable = 1'b1;
  #(Period / 4);
  error = pslverr;
  @(posedge clk);
  #1;
  psel = 1'b0;
  penable = 1'b0;
  pwrite = 1'b0;
endtask

task automatic apb_read(input logic [5:0] address, output logic [31:0] data, output logic error);
  @(negedge clk);
  psel = 1'b1;
  penable = 1'b0;
  pwrite = 1'b0;
  paddr = address;
  @(negedge clk);
  penable = 1'b1;
  #(Period / 4);
  data = prdata;
  error = pslverr;
  @(posedge clk);
  #1;
  psel = 1'b0;
  penable = 1'b0;
endtask
