// Four-bit register with asynchronous active-low reset, for the Yosys mapping check
module reg4 (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [3:0] d,
  output reg  [3:0] q
);

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= 4'b0;
    else
      q <= d;

endmodule
