// petring_search: the band search (DR-2, DR-3). Always from mid-scale (band 8), five decisions,
// and the band kept is the one whose count is nearest the expected count, never "the highest band
// not above".
//   Decisions 1-3: successive approximation of bits 3, 2, 1 on short windows (COARSE reference
//     cycles, 4.2 % a count). A wrong call there needs the trial band within about a count of the
//     target, so the band of decision 4 is at most a band or two from the nearest one.
//   Decision 4: bit 0 (band b4) on a long window (FINE reference cycles: one count is 1.47 %, the
//     1.5 % the architecture asks of the last decisions). Its signed error d = count - FINE says
//     how far b4 lies from the target: about d / STEP bands (STEP: the band plan's step, 4.4 %,
//     in counts of FINE).
//   Decision 5: the band that d points to, (|d| + 1) / STEP bands from b4 (at least 1, at most 3;
//     down when b4 runs fast, up when slow), on the long window. The nearer of the two long counts is kept.
// A count is of fb edges in a window of W reference cycles, so the expected count is W at every
// ratio (fb = f_ck / N = f_ref at lock). The kept count is `final_count`; ok says it is within TOL.
`timescale 1ns/1ps
module petring_search #(
  parameter int CW     = 8,
  parameter int LW     = 6,
  parameter int COARSE = 24,  // reference cycles, decisions 1-3 (48 ns)
  parameter int FINE   = 68,  // reference cycles, decisions 4-5 (136 ns, one count = 1.47 %)
  parameter int TOL    = 3,   // counts of FINE: beyond this the kept band cannot be trusted to lock
  parameter int STEP   = 3,   // counts of FINE a band step (4.4 % of 68)
  parameter int T_BAND = 1    // clk_cal cycles of wait after a band change; with the pin register
                              // and the window's start, 8 ns from the band pin to win, 12 ns to the
                              // first fb edge counted (the DAC filter is shorted by settle)
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,        // pulse: begin at band 8 (also restarts a search in flight)
  input  logic          abort,        // stop without a result, back to band 8
  output logic [3:0]    band,         // band under test, then the band kept
  output logic          win_start,    // to petring_window
  output logic [LW-1:0] win_len,
  input  logic          win_done,
  input  logic [CW-1:0] win_count,
  output logic          done,         // pulse: band is final
  output logic          ok,           // final count within TOL of FINE
  output logic [CW-1:0] final_count
);
  typedef enum logic [1:0] {S_IDLE, S_WAIT, S_MEAS} sstate_t;
  sstate_t       st;
  logic [2:0]    dec;        // decision 0..4
  logic [3:0]    res;        // successive-approximation result so far
  logic [3:0]    band4;      // band of decision 4
  logic [CW-1:0] count4;     // its long count
  logic [2:0]    wait_cnt;
  logic          pass;       // this band runs at or below the target
  logic [CW:0]   err_now;    // |count - FINE| of this window (long windows only)
  logic [CW:0]   err4;       // |count4 - FINE|
  logic [CW:0]   err_kept;   // error of the band kept
  logic [1:0]    jump;       // bands from decision 4's band to decision 5's
  logic [4:0]    up5, dn5;   // decision 5's band, up or down, before clamping (one bit of room)

  localparam logic [CW-1:0] C_COARSE = CW'(COARSE);
  localparam logic [CW-1:0] C_FINE   = CW'(FINE);

  function automatic logic [CW:0] absdiff(input logic [CW-1:0] a, input logic [CW-1:0] b);
    return (a >= b) ? {1'b0, a - b} : {1'b0, b - a};
  endfunction

  assign pass     = (dec < 3'd3) ? (win_count <= C_COARSE) : (win_count <= C_FINE);
  assign err_now  = absdiff(win_count, C_FINE);
  assign err4     = absdiff(count4, C_FINE);
  assign err_kept = (err_now < err4) ? err_now : err4;
  // (|d| + 1) / STEP bands, at least 1, at most 3 (a coarse slip moves b4 by a band or two)
  assign jump     = (err_now + 1'b1 < (CW+1)'(2 * STEP)) ? 2'd1 :
                    (err_now + 1'b1 < (CW+1)'(3 * STEP)) ? 2'd2 : 2'd3;
  assign up5      = {1'b0, band} + {3'd0, jump};
  assign dn5      = {1'b0, band} - {3'd0, jump};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st          <= S_IDLE;
      dec         <= '0;
      res         <= '0;
      band        <= 4'd8;      // mid-scale from reset: the pins never see anything else first
      band4       <= '0;
      count4      <= '0;
      wait_cnt    <= '0;
      win_start   <= 1'b0;
      win_len     <= '0;
      done        <= 1'b0;
      ok          <= 1'b0;
      final_count <= '0;
    end else begin
      win_start <= 1'b0;
      done      <= 1'b0;
      if (start) begin
        st       <= S_WAIT;
        dec      <= '0;
        res      <= '0;
        band     <= 4'd8;
        wait_cnt <= '0;
        ok       <= 1'b0;
      end else if (abort) begin
        st   <= S_IDLE;
        band <= 4'd8;               // a restart presets at mid-scale
      end else begin
        case (st)
          S_IDLE: ;
          S_WAIT: begin
            if (wait_cnt == 3'(T_BAND)) begin
              win_start <= 1'b1;
              win_len   <= (dec < 3'd3) ? LW'(COARSE / 2) : LW'(FINE / 2);
              st        <= S_MEAS;
            end else wait_cnt <= wait_cnt + 1'b1;
          end
          S_MEAS: if (win_done) begin
            wait_cnt <= '0;
            st       <= S_WAIT;
            case (dec)
              3'd0, 3'd1, 3'd2: begin         // bits 3, 2, 1 on short windows
                if (pass) res <= band;
                band <= (pass ? band : res) | (4'd4 >> dec);
              end
              3'd3: begin                     // bit 0 on a long window
                band4  <= band;
                count4 <= win_count;
                if (win_count <= C_FINE) begin    // slow (or exact): decision 5 above
                  if (band == 4'd15) begin        // nothing above band 15: it is kept
                    st          <= S_IDLE;
                    done        <= 1'b1;
                    ok          <= (err_now <= (CW+1)'(TOL));
                    final_count <= win_count;
                  end else band <= up5[4] ? 4'd15 : up5[3:0];
                end else begin                    // fast: decision 5 below (b4 is odd: >= 1)
                  band <= dn5[4] ? 4'd0 : dn5[3:0];
                end
              end
              default: begin                  // decision 5: keep the nearer of the two
                st          <= S_IDLE;
                done        <= 1'b1;
                ok          <= (err_kept <= (CW+1)'(TOL));
                // on a tie keep the lower band (at or below target: it reaches with vctrl rising)
                if (err_now < err4 || (err_now == err4 && band < band4)) begin
                  final_count <= win_count;
                end else begin
                  band        <= band4;
                  final_count <= count4;
                end
              end
            endcase
            dec <= dec + 1'b1;
          end
          default: st <= S_IDLE;
        endcase
      end
    end
  end
endmodule
