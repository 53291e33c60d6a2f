// petring_sync: two-flop synchroniser for one level crossing into clk's domain.
`timescale 1ns/1ps
module petring_sync #(
  parameter logic RESET_VALUE = 1'b0  // value held in reset, so nothing downstream sees X
) (
  input  logic clk,
  input  logic rst_n,  // already synchronised to clk
  input  logic d,      // asynchronous level
  output logic q       // d, two clk edges later
);
  logic meta;  // first stage: may go metastable; read only by the second

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RESET_VALUE;
      q    <= RESET_VALUE;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
