// petring_regs: the register port (synchronous to clk_cal) and the pump trim table.
//   0x0 CONTROL  [0] start (write 1: re-run the whole calibration; reads 0)
//                [1] band_ovr  [2] icp_ovr (1: the pins take BAND / ICP below)          reset 0
//                The overrides and their values are taken at the sequencer's preset step, which
//                every start passes (CONTROL.start, a valid MODE write, the cold start): a write
//                alone moves no pin (CL-5). band_ovr skips the search.
//   0x1 MODE     [1:0] divide ratio: 0 = /6, 1 = /7, 2 = /8. A write of 3 is refused: the
//                ratio stays and STATUS.bad_mode is set. A valid write re-runs the search. reset 2
//   0x2 STATUS   [0] lock [1] lol [2] cal_fail [3] busy [4] bad_mode [11:8] sequencer state
//                (0 reset, 1 bias wait, 2 preset, 3 search, 4 trim, 5 lock detect, 6 locked,
//                7 failed); lol and bad_mode are sticky, cleared by writing 1 to them      reset 0
//   0x3 BAND     read [3:0] band on the pins, [11:8] override value; write [3:0] override  reset 8
//   0x4 ICP      read [3:0] icp on the pins, [11:8] override value; write [3:0] override   reset 8
//                (the override values as written; the pins take them at the next start)
//   0x5 COUNT    read [7:0] last fb count, [15:8] count kept by the last search            reset 0
//   0x8-0xB TRIM four 4-bit entries each, band 4k+j at bits [4j+3:4j] of register 0x8+k;
//                reset entry b = round(1.308 b - 3.70) clamped to 0..15, band 4 at 1 (CL-3): the pump as 16 + code units
//                follows ictl at the lock point, 5.9 + b steps of 85 uA of the band DAC plus vctrl/R0
//                (DR-1; the band plan of spice/v2i.sp, fitted on the model's lock currents)
// Unlisted addresses read 0 and ignore writes. Read data is registered: valid the cycle after re.
`timescale 1ns/1ps
module petring_regs #(
  parameter int CW = 8
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          we,
  input  logic          re,
  input  logic [3:0]    addr,
  input  logic [15:0]   wdata,
  output logic [15:0]   rdata,
  // to the sequencer
  output logic          start,        // pulse: CONTROL.start written
  output logic          mode_wr,      // pulse: a valid MODE written (the ratio below is new)
  output logic [1:0]    mode,         // ratio code, always 0..2
  output logic          band_ovr,
  output logic          icp_ovr,
  output logic [3:0]    band_ovr_val,
  output logic [3:0]    icp_ovr_val,
  output logic [63:0]   trim,         // entry b at [4b+3:4b]
  // status in
  input  logic          lock,
  input  logic          lol_set,      // pulse: loss of lock
  input  logic          cal_fail,
  input  logic          busy,
  input  logic [3:0]    state,
  input  logic [3:0]    band_pin,
  input  logic [3:0]    icp_pin,
  input  logic [CW-1:0] last_count,
  input  logic [CW-1:0] search_count,
  output logic          lol,
  output logic          bad_mode
);
  // entry b = round(1.308 b - 3.70), 0..15 (DR-1), but band 4 at 1: on the pump's measured charge
  // slope ff /6 keeps band 4 and its lock range's low end read 19.95 MHz at code 2 (CL-3)
  localparam logic [63:0] TRIM_RESET = 64'hFFDC_B987_5431_0000;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start        <= 1'b0;
      mode_wr      <= 1'b0;
      mode         <= 2'd2;
      band_ovr     <= 1'b0;
      icp_ovr      <= 1'b0;
      band_ovr_val <= 4'd8;
      icp_ovr_val  <= 4'd8;
      trim         <= TRIM_RESET;
      lol          <= 1'b0;
      bad_mode     <= 1'b0;
      rdata        <= '0;
    end else begin
      start   <= 1'b0;
      mode_wr <= 1'b0;
      if (lol_set) lol <= 1'b1;
      if (we) begin
        case (addr)
          4'h0: begin
            start    <= wdata[0];
            band_ovr <= wdata[1];
            icp_ovr  <= wdata[2];
          end
          4'h1: begin
            if (wdata[1:0] == 2'd3) bad_mode <= 1'b1;   // refused: the ratio stays
            else begin
              mode    <= wdata[1:0];
              mode_wr <= 1'b1;
            end
          end
          4'h2: begin
            if (wdata[1] && !lol_set) lol <= 1'b0;
            if (wdata[4])             bad_mode <= 1'b0;
          end
          4'h3: band_ovr_val <= wdata[3:0];
          4'h4: icp_ovr_val  <= wdata[3:0];
          4'h8: trim[15:0]   <= wdata;
          4'h9: trim[31:16]  <= wdata;
          4'hA: trim[47:32]  <= wdata;
          4'hB: trim[63:48]  <= wdata;
          default: ;
        endcase
      end
      if (re) begin
        case (addr)
          4'h0: rdata <= {13'd0, icp_ovr, band_ovr, 1'b0};
          4'h1: rdata <= {14'd0, mode};
          4'h2: rdata <= {4'd0, state, 3'd0, bad_mode, busy, cal_fail, lol, lock};
          4'h3: rdata <= {4'd0, band_ovr_val, 4'd0, band_pin};
          4'h4: rdata <= {4'd0, icp_ovr_val, 4'd0, icp_pin};
          4'h5: rdata <= {search_count, last_count};
          4'h8: rdata <= trim[15:0];
          4'h9: rdata <= trim[31:16];
          4'hA: rdata <= trim[47:32];
          4'hB: rdata <= trim[63:48];
          default: rdata <= '0;
        endcase
      end
    end
  end
endmodule
