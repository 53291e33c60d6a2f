// petring_search: the band search (DR-2, DR-3). Always from mid-scale (band 8), five decisions,
// and the band kept is the one whose count is nearest the expected count, never "the highest band
// not above".
//   Decisions 1-3: successive approximation of bits 3, 2, 1 on short windows (COARSE reference
//     cycles, 4.2 % a count). A call there can go wrong only for a trial band within about a count
//     of the target (a slip); that band then comes back as decision 5's.
//   Decision 4: bit 0 (band b4) on a long window (FINE reference cycles: one count is 1.47 %, the
//     1.5 % the architecture asks of the last decisions).
//   Decision 5: b4's neighbour toward the target (b4 - 1 when b4 runs fast, b4 + 1 when slow), on
//     the long window.
//   Kept: the nearest of b4, b5 and the band beyond b5 (b5 + (b5 - b4)), whose count is taken as the
//     straight continuation of the two long counts (2 c5 - c4). The band beyond can only win when
//     both long counts lie on one side of the target, which is what a slip leaves; the step between
//     the two long counts is the local band step, so no fixed step (they run 3 to 8 % from the top
//     band to the bottom one) is assumed. Ties keep a measured band, then the lower one.
// A count is of fb edges in a window of W reference cycles, so the expected count is W at every
// ratio (fb = f_ck / N = f_ref at lock). The kept count is `final_count`; ok says it is within TOL.
// TOL (CL-2): the nearest band's count lies at most half the band step (in counts) from FINE, and
// the count adds one; the band plan as built has steps up to 17.5 % (band 0 to 1, tt -40 C, the
// vco bench's table in the sign-off run of commit 1d509bc), so half a step is 8.75 % = 5.95 counts
// of 68, plus one count: 6.95, TOL = 7 (10.3 %). A kept band that still cannot reach is left to the
// lock time-out (cal_fail from the sequencer).
`timescale 1ns/1ps
module petring_search #(
  parameter int CW     = 8,
  parameter int LW     = 6,
  parameter int COARSE = 24,  // reference cycles, decisions 1-3 (48 ns)
  parameter int FINE   = 68,  // reference cycles, decisions 4-5 (136 ns, one count = 1.47 %)
  parameter int TOL    = 7,   // counts of FINE: the worst half band step plus one count (CL-2)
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
  localparam int XW = CW + 3;         // width of the extrapolated count, offset by 2^CW
  localparam logic [CW-1:0] C_COARSE = CW'(COARSE);
  localparam logic [CW-1:0] C_FINE   = CW'(FINE);
  localparam logic [XW-1:0] X_FINE   = XW'(FINE + (1 << CW));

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
  logic [XW-1:0] est_off;    // 2 c5 - c4 + 2^CW: the band beyond's count, extrapolated (>= 1)
  logic [XW-1:0] err_b;      // |extrapolated count - FINE|
  logic [5:0]    bb_off;     // 2 b5 - b4 + 16: the band beyond, offset (exists for 16..31)
  logic          bb_ok;      // the band beyond exists (0..15)
  logic          keep_b;     // keep the band beyond
  logic          keep_5;     // keep decision 5's band (else decision 4's)

  function automatic logic [CW:0] absdiff(input logic [CW-1:0] a, input logic [CW-1:0] b);
    return (a >= b) ? {1'b0, a - b} : {1'b0, b - a};
  endfunction

  assign pass    = (dec < 3'd3) ? (win_count <= C_COARSE) : (win_count <= C_FINE);
  assign err_now = absdiff(win_count, C_FINE);
  assign err4    = absdiff(count4, C_FINE);
  assign est_off = {2'b00, win_count, 1'b0} + XW'(1 << CW) - {3'b000, count4};
  assign err_b   = (est_off >= X_FINE) ? est_off - X_FINE : X_FINE - est_off;
  assign bb_off  = {1'b0, band, 1'b0} + 6'd16 - {2'b00, band4};
  assign bb_ok   = (bb_off >= 6'd16) && (bb_off <= 6'd31);
  assign keep_b  = bb_ok && (err_b < XW'(err_now)) && (err_b < XW'(err4));
  assign keep_5  = (err_now < err4) || (err_now == err4 && band < band4);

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
              3'd3: begin                     // bit 0 on a long window; b4 is odd (>= 1)
                band4  <= band;
                count4 <= win_count;
                if (pass && band == 4'd15) begin   // slow at band 15: nothing above, it is kept
                  st          <= S_IDLE;
                  done        <= 1'b1;
                  ok          <= (err_now <= (CW+1)'(TOL));
                  final_count <= win_count;
                end else begin
                  band <= pass ? band + 4'd1 : band - 4'd1;
                end
              end
              default: begin                  // decision 5 done: keep the nearest of three
                st   <= S_IDLE;
                done <= 1'b1;
                if (keep_b) begin
                  band        <= bb_off[3:0];
                  ok          <= (err_b <= XW'(TOL));
                  final_count <= (est_off < XW'(1 << CW)) ? '0 :
                                 (est_off >= XW'(2 << CW)) ? '1 : est_off[CW-1:0];
                end else if (keep_5) begin
                  ok          <= (err_now <= (CW+1)'(TOL));
                  final_count <= win_count;
                end else begin
                  band        <= band4;
                  ok          <= (err4 <= (CW+1)'(TOL));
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
