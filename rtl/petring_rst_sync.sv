// petring_rst_sync: active-low reset, asserted at once, released on the second edge of clk.
// Every clock domain of the logic (ref, clk_cal, fb) gets its own, so that no flop leaves reset
// on an edge too close to the release.
`timescale 1ns/1ps
module petring_rst_sync (
  input  logic clk,
  input  logic rst_n,      // asynchronous, active low
  output logic rst_sync_n  // asserted with rst_n, released two clk edges after it
);
  logic meta_n;  // first stage: may go metastable on release; the second stage resolves it

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta_n     <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      meta_n     <= 1'b1;
      rst_sync_n <= meta_n;
    end
  end
endmodule
