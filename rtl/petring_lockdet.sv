// petring_lockdet: lock and loss of lock from near and the fb counts (DR-4).
// While enabled it runs windows of LOCKW reference cycles back to back (expected count LOCKW).
//   lock_ok: near has held for N_NEAR consecutive clk_cal samples, and a window that opened inside
//            that run of near, with near unbroken to its end, counted LOCKW +- 1.
//   lost:    (judged by the sequencer only once locked) near absent for N_LOL consecutive samples,
//            or a window off by 2 or more, or a count that never arrived (it reads 0).
// near is registered by the PFD on each reference edge and reaches this block through a two-flop
// synchroniser in clk_cal (petring_logic).
`timescale 1ns/1ps
module petring_lockdet #(
  parameter int CW     = 8,
  parameter int LW     = 6,
  parameter int LOCKW  = 32,  // reference cycles a window (64 ns)
  parameter int N_NEAR = 16,  // samples (64 ns, 32 reference edges) of near before lock
  parameter int N_LOL  = 16   // samples of no near before loss of lock
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          en,          // the pump is closed: detect
  input  logic          near_s,      // near, synchronised
  output logic          win_start,
  output logic [LW-1:0] win_len,
  input  logic          win_done,
  input  logic [CW-1:0] win_count,
  output logic          lock_ok,
  output logic          lost
);
  localparam logic [CW-1:0] C_LOCKW = CW'(LOCKW);
  logic [4:0]  near_run;    // consecutive samples with near (saturates)
  logic [4:0]  miss_run;    // consecutive samples without near (saturates)
  logic        in_run;      // the window in flight opened inside the present run of near
  logic        good;        // the last window, inside the run, counted right
  logic        busy;        // a window is in flight
  logic        right, off;  // this count is LOCKW +- 1; this count is off by 2 or more

  assign right = (win_count >= C_LOCKW - 1'b1) && (win_count <= C_LOCKW + 1'b1);
  assign off   = !right;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      near_run  <= '0;
      miss_run  <= '0;
      in_run    <= 1'b0;
      good      <= 1'b0;
      busy      <= 1'b0;
      win_start <= 1'b0;
      win_len   <= '0;
      lock_ok   <= 1'b0;
      lost      <= 1'b0;
    end else begin
      win_start <= 1'b0;
      lost      <= 1'b0;
      if (!en) begin
        near_run <= '0;
        miss_run <= '0;
        in_run   <= 1'b0;
        good     <= 1'b0;
        busy     <= 1'b0;
        lock_ok  <= 1'b0;
      end else begin
        if (near_s) begin
          if (near_run != 5'(N_NEAR)) near_run <= near_run + 1'b1;
          miss_run <= '0;
        end else begin
          near_run <= '0;
          in_run   <= 1'b0;
          good     <= 1'b0;
          if (miss_run != 5'(N_LOL)) miss_run <= miss_run + 1'b1;
        end
        if (!busy) begin                 // open the next window
          win_start <= 1'b1;
          win_len   <= LW'(LOCKW / 2);
          busy      <= 1'b1;
          in_run    <= near_s;
        end else if (win_done) begin
          busy <= 1'b0;
          good <= in_run && near_s && right;
          if (off) lost <= 1'b1;
        end
        if (miss_run == 5'(N_LOL) - 1'b1 && !near_s) lost <= 1'b1;
        lock_ok <= good && near_s && (near_run == 5'(N_NEAR));
      end
    end
  end
endmodule
