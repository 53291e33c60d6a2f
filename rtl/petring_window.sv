// petring_window: clk_cal's side of the fb count. On start it opens win for len clk_cal cycles
// (2 x len reference cycles), closes it, and reads the count back from petring_fbcount by a
// four-phase handshake on win_fb: the count is taken only after win_fb has been seen to rise
// after this window opened and to fall after it closed. Anything else (fb stopped, fb stuck, a
// stale window) runs into a time-out, and a count that never arrives reads 0 (DR-4).
`timescale 1ns/1ps
module petring_window #(
  parameter int CW      = 8,
  parameter int LW      = 6,   // width of len
  parameter int ARM_TO  = 8,   // cycles to wait for the last window to drain before opening
  parameter int READ_TO = 12   // cycles (48 ns) after closing; the normal read takes 3 fb and
                               // 3 clk_cal edges, 24 ns at a 250 MHz fb (band 0 near 0 V at /8):
                               // a count arrives from any fb above about 110 MHz
) (
  input  logic          clk,        // clk_cal
  input  logic          rst_n,
  input  logic          start,      // pulse: measure one window
  input  logic [LW-1:0] len,        // window length in clk_cal cycles, taken at start
  input  logic          abort,      // drop the window in flight; no done for it
  output logic          win,        // to petring_fbcount
  input  logic          win_fb,     // from petring_fbcount (asynchronous here)
  input  logic [CW-1:0] hold,       // from petring_fbcount, read only when the handshake says so
  output logic          done,       // pulse: count is valid
  output logic [CW-1:0] count,      // last count (0 after a time-out)
  output logic          timed_out   // the last count never arrived
);
  typedef enum logic [1:0] {W_IDLE, W_ARM, W_OPEN, W_READ} wstate_t;
  wstate_t       st;
  logic          win_fb_s;   // win_fb in clk_cal
  logic          win_fb_d;   // its last value, to see edges
  logic          seen_rise;  // win_fb rose after this window opened
  logic [LW-1:0] left;       // cycles of the window still open
  logic [3:0]    to;         // time-out counter for ARM and READ

  petring_sync u_sync (.clk(clk), .rst_n(rst_n), .d(win_fb), .q(win_fb_s));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st        <= W_IDLE;
      win       <= 1'b0;
      win_fb_d  <= 1'b0;
      seen_rise <= 1'b0;
      left      <= '0;
      to        <= '0;
      done      <= 1'b0;
      count     <= '0;
      timed_out <= 1'b0;
    end else begin
      win_fb_d <= win_fb_s;
      done     <= 1'b0;
      if (abort) begin
        st  <= W_IDLE;
        win <= 1'b0;
      end else begin
        case (st)
          W_IDLE: if (start) begin
            left <= len;
            to   <= '0;
            if (!win_fb_s) begin               // drained: open at once
              win       <= 1'b1;
              seen_rise <= 1'b0;
              st        <= W_OPEN;
            end else st <= W_ARM;
          end
          W_ARM: begin                       // the last window must have drained
            if (!win_fb_s || to == 4'(ARM_TO)) begin
              win       <= 1'b1;
              seen_rise <= 1'b0;
              st        <= W_OPEN;
            end else to <= to + 1'b1;
          end
          W_OPEN: begin
            if (win_fb_s && !win_fb_d) seen_rise <= 1'b1;
            if (left <= 1) begin
              win <= 1'b0;
              to  <= '0;
              st  <= W_READ;
            end else left <= left - 1'b1;
          end
          W_READ: begin
            if (win_fb_s && !win_fb_d) seen_rise <= 1'b1;
            if (seen_rise && !win_fb_s) begin   // risen, now low: closed in fb's domain, hold stable
              count     <= hold;
              timed_out <= 1'b0;
              done      <= 1'b1;
              st        <= W_IDLE;
            end else if (to == 4'(READ_TO)) begin
              count     <= '0;                              // a count that never arrives reads 0
              timed_out <= 1'b1;
              done      <= 1'b1;
              st        <= W_IDLE;
            end else to <= to + 1'b1;
          end
          default: st <= W_IDLE;
        endcase
      end
    end
  end
endmodule
