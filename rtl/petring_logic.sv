// petring_logic: the calibration logic of petring (top).
// The reference input is ref_clk: `ref` is a reserved word of SystemVerilog; it is the pin the
// architecture calls ref. clk_cal = ref / 2 is made here and clocks everything but the fb counter,
// which runs on fb itself; the two meet only through petring_window's synchronised handshake and
// near's two-flop synchroniser. Every pin is a flop with a reset value (nothing reaches the analog
// pins from an unknown state); band, icp and sel leave registers in clk_cal. The band and icp
// overrides act through a start only, taken at the sequencer's preset step (CL-5). The PFD's near is
// the pin pfd_near (Verilator -Wall flags near as a common C++ word).
`timescale 1ns/1ps
module petring_logic #(
  parameter int T_BIAS    = 200,  // clk_cal cycles, 0.8 us
  parameter int T_PRE     = 16,   // clk_cal cycles, 64 ns
  parameter int T_LOCK_TO = 250,  // clk_cal cycles, 1 us
  parameter int COARSE    = 24,   // reference cycles a search window, decisions 1-3
  parameter int FINE      = 68,   // reference cycles a search window, decisions 4-5 (1.47 % a count)
  parameter int TOL       = 7,    // counts of FINE allowed on the kept band (10.3 %): the worst
                                  // half band step (17.5 % / 2) plus one count (CL-2, search)
  parameter int LOCKW     = 32,   // reference cycles a lock-detect window
  parameter int N_NEAR    = 16,   // clk_cal samples of near before lock
  parameter int N_LOL     = 16    // clk_cal samples without near before loss of lock
) (
  input  logic        ref_clk,    // 500 MHz reference
  input  logic        rst_n,      // asynchronous, active low
  input  logic        fb,         // divider output
  input  logic        pfd_near,   // the PFD's near: last ref/fb pair within its window, on ref
  input  logic        reg_we,
  input  logic        reg_re,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        clk_cal,
  output logic [3:0]  band,
  output logic [3:0]  icp,
  output logic [1:0]  sel,
  output logic        pre,
  output logic        pump_en,
  output logic        bias_en,
  output logic        settle,
  output logic        div_rst_n,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        busy
);
  localparam int CW = 8;
  localparam int LW = 6;

  logic          rst_ref_n, rst_cal_n, rst_fb_n;
  logic          near_s;
  logic          win, win_fb;
  logic [CW-1:0] hold;
  logic          w_start, w_abort, w_done, w_to;
  logic [LW-1:0] w_len;
  logic [CW-1:0] w_count;
  logic          s_start, s_abort, s_done, s_ok, s_wstart;
  logic [LW-1:0] s_wlen;
  logic [3:0]    s_band;
  logic [CW-1:0] s_count;
  logic          d_en, d_wstart, d_lock_ok, d_lost;
  logic [LW-1:0] d_wlen;
  logic          r_start, r_mode_wr, r_band_ovr, r_icp_ovr, r_bad_mode;
  logic [1:0]    r_mode;
  logic [3:0]    r_band_val, r_icp_val;
  logic [63:0]   r_trim;
  logic          q_trim_load, q_lol_set, q_take;
  logic          t_band_ovr, t_icp_ovr;   // the overrides as taken at the preset step (CL-5)
  logic [3:0]    t_band_val, t_icp_val;
  logic [3:0]    q_state;
  logic [3:0]    icp_cal;         // icp taken from the trim table at TRIM

  // ---- clocks and resets ----
  petring_rst_sync u_rst_ref (.clk(ref_clk), .rst_n(rst_n),     .rst_sync_n(rst_ref_n));
  petring_clkgen   u_clkgen  (.ref_clk(ref_clk), .rst_n(rst_ref_n), .clk_cal(clk_cal));
  petring_rst_sync u_rst_cal (.clk(clk_cal), .rst_n(rst_ref_n), .rst_sync_n(rst_cal_n));
  petring_rst_sync u_rst_fb  (.clk(fb),      .rst_n(rst_n),     .rst_sync_n(rst_fb_n));

  // ---- fb count ----
  petring_fbcount #(.CW(CW)) u_fbcount (
    .fb(fb), .rst_n(rst_fb_n), .win(win), .win_fb(win_fb), .hold(hold));

  assign w_start = s_wstart | d_wstart;          // never both: search and detector take turns
  assign w_len   = d_en ? d_wlen : s_wlen;

  petring_window #(.CW(CW), .LW(LW)) u_window (
    .clk(clk_cal), .rst_n(rst_cal_n), .start(w_start), .len(w_len), .abort(w_abort),
    .win(win), .win_fb(win_fb), .hold(hold), .done(w_done), .count(w_count), .timed_out(w_to));

  // ---- near ----
  petring_sync u_near (.clk(clk_cal), .rst_n(rst_cal_n), .d(pfd_near), .q(near_s));

  // ---- search, lock detector, registers, sequencer ----
  petring_search #(.CW(CW), .LW(LW), .COARSE(COARSE), .FINE(FINE), .TOL(TOL)) u_search (
    .clk(clk_cal), .rst_n(rst_cal_n), .start(s_start), .abort(s_abort), .band(s_band),
    .win_start(s_wstart), .win_len(s_wlen), .win_done(w_done), .win_count(w_count),
    .done(s_done), .ok(s_ok), .final_count(s_count));

  petring_lockdet #(.CW(CW), .LW(LW), .LOCKW(LOCKW), .N_NEAR(N_NEAR), .N_LOL(N_LOL)) u_lockdet (
    .clk(clk_cal), .rst_n(rst_cal_n), .en(d_en), .near_s(near_s),
    .win_start(d_wstart), .win_len(d_wlen), .win_done(w_done), .win_count(w_count),
    .lock_ok(d_lock_ok), .lost(d_lost));

  petring_regs #(.CW(CW)) u_regs (
    .clk(clk_cal), .rst_n(rst_cal_n), .we(reg_we), .re(reg_re), .addr(reg_addr),
    .wdata(reg_wdata), .rdata(reg_rdata),
    .start(r_start), .mode_wr(r_mode_wr), .mode(r_mode), .band_ovr(r_band_ovr),
    .icp_ovr(r_icp_ovr), .band_ovr_val(r_band_val), .icp_ovr_val(r_icp_val), .trim(r_trim),
    .lock(lock), .lol_set(q_lol_set), .cal_fail(cal_fail), .busy(busy), .state(q_state),
    .band_pin(band), .icp_pin(icp), .last_count(w_count), .search_count(s_count),
    .lol(lol), .bad_mode(r_bad_mode));

  petring_seq #(.T_BIAS(T_BIAS), .T_PRE(T_PRE), .T_LOCK_TO(T_LOCK_TO)) u_seq (
    .clk(clk_cal), .rst_n(rst_cal_n), .restart(r_mode_wr), .start(r_start),
    .band_ovr(t_band_ovr), .search_done(s_done), .search_ok(s_ok),
    .lock_ok(d_lock_ok), .lost(d_lost),
    .search_start(s_start), .search_abort(s_abort), .take_ovr(q_take), .win_abort(w_abort),
    .trim_load(q_trim_load), .det_en(d_en), .lol_set(q_lol_set), .state_code(q_state),
    .bias_en(bias_en), .settle(settle), .pre(pre), .pump_en(pump_en), .div_rst_n(div_rst_n),
    .lock(lock), .cal_fail(cal_fail), .busy(busy));

  // ---- pins from registers ----
  // The overrides reach the pins only as taken at the preset step (CL-5): a CONTROL, BAND or ICP
  // write moves nothing until the next start, when the pump is open and settle is 1. sel follows
  // MODE, whose valid write is itself a restart (the pump opens on the edge sel moves).
  always_ff @(posedge clk_cal or negedge rst_cal_n) begin
    if (!rst_cal_n) begin
      t_band_ovr <= 1'b0;
      t_icp_ovr  <= 1'b0;
      t_band_val <= 4'd8;
      t_icp_val  <= 4'd8;
      icp_cal    <= 4'd8;      // trim[8] at reset
      band       <= 4'd8;
      icp        <= 4'd8;
      sel        <= 2'd2;      // /8, MODE's reset value
    end else begin
      if (q_take) begin
        t_band_ovr <= r_band_ovr;
        t_icp_ovr  <= r_icp_ovr;
        t_band_val <= r_band_val;
        t_icp_val  <= r_icp_val;
      end
      if (q_trim_load) icp_cal <= r_trim[{band, 2'b00} +: 4];
      band <= t_band_ovr ? t_band_val : s_band;
      icp  <= t_icp_ovr  ? t_icp_val  : (q_trim_load ? r_trim[{band, 2'b00} +: 4] : icp_cal);
      sel  <= r_mode;
    end
  end

  logic unused;
  assign unused = &{1'b0, w_to, r_bad_mode};   // read back through STATUS / COUNT only
endmodule
