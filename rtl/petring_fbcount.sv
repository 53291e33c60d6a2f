// petring_fbcount: the fb edge counter, in fb's own domain (fb reaches 1.12 GHz: ff -40 C, band 15
// at the top of vctrl, 6.74 GHz / 6, in the vco bench's table of the sign-off run of commit 1d509bc).
// win comes from clk_cal; it is synchronised here by two fb flops. The counter counts the fb edges
// that see the synchronised window open; when the window is seen closed, the count is copied to
// hold and win_fb falls on that same edge, so hold is stable before clk_cal can see win_fb low.
// Nothing here moves while fb is stopped: clk_cal's side times the handshake out (petring_window).
`timescale 1ns/1ps
module petring_fbcount #(
  parameter int CW = 8           // 255 edges: a 68-reference-cycle window at 1.12 GHz is 153
) (
  input  logic          fb,      // divided clock, rising edges counted
  input  logic          rst_n,   // synchronised to fb (held in reset until fb runs)
  input  logic          win,     // from clk_cal: 1 = window open
  output logic          win_fb,  // to clk_cal: the window as this domain has finished with it
  output logic [CW-1:0] hold     // count of the last closed window, stable while win_fb = 0
);
  logic          win_s;     // win after two fb flops
  logic [CW-1:0] cnt;       // edges counted in the open window
  logic          cnt_full;  // saturate rather than wrap: a wrapped count would read as near

  petring_sync u_sync (.clk(fb), .rst_n(rst_n), .d(win), .q(win_s));

  assign cnt_full = &cnt;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      cnt    <= '0;
      hold   <= '0;
      win_fb <= 1'b0;
    end else begin
      win_fb <= win_s;
      if (win_s) begin
        if (!win_fb)        cnt <= {{(CW-1){1'b0}}, 1'b1};  // first edge of a window
        else if (!cnt_full) cnt <= cnt + 1'b1;
      end
      if (!win_s && win_fb) hold <= cnt;                    // window seen closed
    end
  end
endmodule
