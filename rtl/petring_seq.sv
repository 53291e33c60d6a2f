// petring_seq: the calibration sequencer.
//   reset -> BIAS (bias_en = 1, settle = 1, divider held) for T_BIAS
//   -> PRESET (pre = 1, pump off, vctrl pulled to vmid, band 8) for T_PRE
//   -> SEARCH (petring_search; skipped when CONTROL.band_ovr) -> TRIM (icp from the table)
//   -> LOCKDET (pre = 0, pump on, settle = 0) -> LOCKED, or FAIL.
// settle is 1 from reset and from every restart until the pump closes (second review, case 2).
// A valid mode write or CONTROL.start drops lock at once and restarts at PRESET, from band 8, with
// any window in flight dropped (DR-3). CONTROL.start also pulses div_rst_n, which restarts a
// stalled divider; a mode write does not (the divider takes the new ratio at its terminal count).
// The band and icp overrides act through a start only (CL-5): take_ovr pulses as the sequencer
// enters PRESET (from the bias wait, on CONTROL.start, on a valid mode write), and petring_logic
// takes CONTROL.band_ovr / icp_ovr and the BAND / ICP values then; band_ovr here is the value
// taken, so no register write moves an analog pin while the loop is closed.
// FAIL: the kept band's count is out of tolerance, or no lock within T_LOCK_TO of closing; the
// loop is left open at vmid (pre = 1, pump off) with cal_fail = 1 and lock = 0; settle stays as it
// was (1 if the pump never closed).
// Every output is a flop, set from the next state, with its reset value.
`timescale 1ns/1ps
module petring_seq #(
  parameter int T_BIAS    = 200,  // clk_cal cycles: 0.8 us, the bias allocation of the cold start
  parameter int T_PRE     = 16,   // clk_cal cycles (64 ns) before the first count. By hand, not
                                  // simulated: pre ties out to vmid through about 2 kOhm (switch
                                  // and vmid's divider), C1 follows through R with about 110 ns, so
                                  // out is within 25 % of C1's offset at the first short count and
                                  // within 2 % at the long counts (>= 0.3 us on); the model presets
                                  // at once
  parameter int T_TRIM    = 2,    // clk_cal cycles: icp reaches its pin before the pump closes
  parameter int T_LOCK_TO = 250,  // clk_cal cycles: 1 us from closing (or losing lock) to cal_fail
  parameter int T_DIVRST  = 2     // clk_cal cycles of div_rst_n low on CONTROL.start
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,      // valid mode write
  input  logic       start,        // CONTROL.start
  input  logic       band_ovr,     // CONTROL.band_ovr as taken at the preset step
  input  logic       search_done,
  input  logic       search_ok,
  input  logic       lock_ok,
  input  logic       lost,
  output logic       search_start,
  output logic       search_abort,
  output logic       take_ovr,     // pulse: entering PRESET, the overrides are taken now
  output logic       win_abort,
  output logic       trim_load,    // pulse: icp <= trim[band]
  output logic       det_en,       // lock detector on
  output logic       lol_set,
  output logic [3:0] state_code,
  // pins
  output logic       bias_en,
  output logic       settle,
  output logic       pre,
  output logic       pump_en,
  output logic       div_rst_n,
  output logic       lock,
  output logic       cal_fail,
  output logic       busy
);
  typedef enum logic [3:0] {
    ST_RESET = 4'd0, ST_BIAS = 4'd1, ST_PRESET = 4'd2, ST_SEARCH = 4'd3, ST_TRIM = 4'd4,
    ST_LOCKDET = 4'd5, ST_LOCKED = 4'd6, ST_FAIL = 4'd7
  } state_t;
  state_t     st, st_n;
  logic [7:0] timer, timer_n;    // cycles in the present state (BIAS, PRESET, TRIM, LOCKDET)
  logic [1:0] divrst, divrst_n;  // cycles of div_rst_n low still to give
  logic       rerun;             // a restart request that applies now

  assign rerun = (restart || start) && (st != ST_RESET) && (st != ST_BIAS);

  always_comb begin
    st_n         = st;
    timer_n      = (timer == 8'hFF) ? timer : timer + 1'b1;
    divrst_n     = (divrst != 2'd0) ? divrst - 1'b1 : 2'd0;
    search_start = 1'b0;
    search_abort = 1'b0;
    take_ovr     = 1'b0;
    win_abort    = 1'b0;
    trim_load    = 1'b0;
    lol_set      = 1'b0;
    if (rerun) begin
      st_n         = ST_PRESET;
      timer_n      = '0;
      search_abort = 1'b1;
      take_ovr     = 1'b1;
      win_abort    = 1'b1;
      if (start) divrst_n = 2'(T_DIVRST);
    end else begin
      case (st)
        ST_RESET: begin st_n = ST_BIAS; timer_n = '0; end
        ST_BIAS: if (timer == 8'(T_BIAS - 1)) begin
          st_n = ST_PRESET; timer_n = '0; search_abort = 1'b1; take_ovr = 1'b1;
        end
        ST_PRESET: if (timer == 8'(T_PRE - 1)) begin
          timer_n = '0;
          if (band_ovr) st_n = ST_TRIM;
          else begin st_n = ST_SEARCH; search_start = 1'b1; end
        end
        ST_SEARCH: if (search_done) begin
          timer_n = '0;
          if (search_ok) st_n = ST_TRIM;
          else           st_n = ST_FAIL;
        end
        ST_TRIM: begin
          if (timer == 8'd0) trim_load = 1'b1;
          if (timer == 8'(T_TRIM - 1)) begin st_n = ST_LOCKDET; timer_n = '0; end
        end
        ST_LOCKDET: begin
          if (lock_ok) st_n = ST_LOCKED;
          else if (timer == 8'(T_LOCK_TO - 1)) begin st_n = ST_FAIL; win_abort = 1'b1; end
        end
        ST_LOCKED: if (lost) begin st_n = ST_LOCKDET; timer_n = '0; lol_set = 1'b1; end
        ST_FAIL: ;
        default: st_n = ST_RESET;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st        <= ST_RESET;
      timer     <= '0;
      divrst    <= '0;
      bias_en   <= 1'b0;   // bias off, loop open and preset, divider held: a known start
      settle    <= 1'b1;
      pre       <= 1'b1;
      pump_en   <= 1'b0;
      div_rst_n <= 1'b0;
      lock      <= 1'b0;
      cal_fail  <= 1'b0;
      busy      <= 1'b0;
      det_en    <= 1'b0;
    end else begin
      st        <= st_n;
      timer     <= timer_n;
      divrst    <= divrst_n;
      bias_en   <= 1'b1;
      // FAIL keeps settle as it was: 1 after a failed search (the pump never closed), 0 after
      // a lock time-out
      settle    <= (st_n == ST_FAIL) ? settle :
                   (st_n == ST_BIAS) || (st_n == ST_PRESET) || (st_n == ST_SEARCH) || (st_n == ST_TRIM);
      pre       <= !((st_n == ST_LOCKDET) || (st_n == ST_LOCKED));
      pump_en   <= (st_n == ST_LOCKDET) || (st_n == ST_LOCKED);
      div_rst_n <= (st_n != ST_BIAS) && (divrst_n == 2'd0);
      lock      <= (st_n == ST_LOCKED);
      cal_fail  <= (st_n == ST_FAIL);
      busy      <= (st_n != ST_LOCKED) && (st_n != ST_FAIL);
      det_en    <= (st_n == ST_LOCKDET) || (st_n == ST_LOCKED);
    end
  end

  assign state_code = st;
endmodule
