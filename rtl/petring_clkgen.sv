// petring_clkgen: clk_cal = ref / 2 (250 MHz from the 500 MHz reference), one toggle flop.
// clk_cal is low while the ref-domain reset is held.
`timescale 1ns/1ps
module petring_clkgen (
  input  logic ref_clk,    // 500 MHz reference
  input  logic rst_n,      // synchronised to ref_clk
  output logic clk_cal     // 250 MHz, 50 % duty
);
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) clk_cal <= 1'b0;
    else        clk_cal <= ~clk_cal;
  end
endmodule
