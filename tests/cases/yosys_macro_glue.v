module yosys_macro_glue (
  input clk,
  input rst,
  input write,
  input [31:0] din,
  output reg [7:0] parity
);

  reg [7:0] addr;
  wire [31:0] dout0;
  wire [31:0] dout1;

  always @(posedge clk)
    addr <= rst ? 8'd0 : addr + 8'd1;

  sky130_sram_1kbyte_1rw1r_32x256_8 sram (
    .clk0(clk),
    .csb0(~write),
    .web0(1'b0),
    .wmask0(4'b1111),
    .addr0(addr),
    .din0(din),
    .dout0(dout0),
    .clk1(clk),
    .csb1(write),
    .addr1(addr - 8'd1),
    .dout1(dout1)
  );

  always @(posedge clk)
    parity <= dout1[31:24] ^ dout1[23:16] ^ dout1[15:8] ^ dout1[7:0];

endmodule
