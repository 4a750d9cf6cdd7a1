`timescale 1ns/1ps
// fujara-rx logic on ckw (250 MHz): gearbox, PRBS7 checker, offset calibration of both data
// slicers, SS-LMS of boost and dLev, the bring-up sequencer and the registers.

module rx_logic (
  input  logic        clk_i, rst_ni,
  input  logic [3:0]  de_i, do_i, ee_i,
  output logic [15:0] word_o,
  output logic        word_valid_o,
  output logic [7:0]  err_word_o,
  output logic        cal_o,
  output logic [2:0]  boost_o,
  output logic [4:0]  trim_e_o, trim_o_o,
  output logic [5:0]  dlev_o,
  output logic [2:0]  state_o,
  output logic        fault_o,
  output logic [1:0]  cause_o,
  output logic        oor_e_o, oor_o_o, lock_o,
  input  logic        psel_i, penable_i, pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o, pslverr_o
);

  logic [3:0]  de_s, do_s, ee_s;
  logic        sub_lock_e, sub_lock_o;
  logic [7:0]  word_e, word_od;
  logic [31:0] bits, errs;
  logic [4:0]  trim_e, trim_o;
  logic        done_e, done_o;
  logic [2:0]  boost;
  logic [5:0]  dlev;
  logic        boost_pin, dlev_pin, settled;
  logic [2:0]  fstate;
  logic        idle, cal, cal_start, lms_en, lms_clear, chk_clear;
  logic        start, restart, ovr, ovr_cal;
  logic [2:0]  ovr_boost;
  logic [4:0]  ovr_trim_e, ovr_trim_o;
  logic [5:0]  ovr_dlev;
  logic [7:0]  nvote, vote, turns, nvote_sh, vote_sh, turns_sh;
  logic [15:0] hold, hold_sh, win, win_sh;
  logic [3:0]  settle, settle_sh;
  logic [19:0] cal_to, adapt_to, chk_to, chk_win;
  logic [19:0] cal_to_sh, adapt_to_sh, chk_to_sh, chk_win_sh;
  logic [15:0] chk_maxerr, chk_max_sh;

  rx_gear u_gear (
    .clk_i, .rst_ni, .de_i, .do_i, .ee_i,
    .de_o(de_s), .do_o(do_s), .ee_o(ee_s),
    .word_o, .err_word_o, .word_valid_o
  );

  prbs7_chk u_chk (
    .clk_i, .rst_ni, .clear_i(chk_clear), .valid_i(word_valid_o), .word_i(word_o),
    .lock_o, .bits_o(bits), .errs_o(errs)
  );

  // each data slicer's bits alone
  for (genvar i = 0; i < 8; i++) begin : g_sub
    assign word_e[i]  = word_o[2*i];
    assign word_od[i] = word_o[2*i+1];
  end

  prbs7_chk #(.W(8)) u_chk_e (
    .clk_i, .rst_ni, .clear_i(chk_clear), .valid_i(word_valid_o), .word_i(word_e),
    .lock_o(sub_lock_e), .bits_o(), .errs_o()
  );

  prbs7_chk #(.W(8)) u_chk_o (
    .clk_i, .rst_ni, .clear_i(chk_clear), .valid_i(word_valid_o), .word_i(word_od),
    .lock_o(sub_lock_o), .bits_o(), .errs_o()
  );

  offset_cal u_cal_e (
    .clk_i, .rst_ni, .start_i(cal_start), .nvote_i(nvote_sh), .settle_i(settle_sh), .dec_i(de_s),
    .trim_o(trim_e), .busy_o(), .done_o(done_e), .oor_o(oor_e_o)
  );

  offset_cal u_cal_o (
    .clk_i, .rst_ni, .start_i(cal_start), .nvote_i(nvote_sh), .settle_i(settle_sh), .dec_i(do_s),
    .trim_o(trim_o), .busy_o(), .done_o(done_o), .oor_o(oor_o_o)
  );

  sslms u_lms (
    .clk_i, .rst_ni, .clear_i(lms_clear), .en_i(lms_en), .de_i(de_s), .do_i(do_s), .ee_i(ee_s),
    .vote_i(vote_sh), .turns_i(turns_sh), .hold_i(hold_sh), .win_i(win_sh),
    .boost_o(boost), .dlev_o(dlev),
    .boost_pin_o(boost_pin), .dlev_pin_o(dlev_pin), .settled_o(settled)
  );

  seq u_seq (
    .clk_i, .rst_ni, .start_i(start), .restart_i(restart),
    .cal_to_i(cal_to_sh), .adapt_to_i(adapt_to_sh), .chk_to_i(chk_to_sh),
    .chk_win_i(chk_win_sh), .chk_maxerr_i(chk_max_sh), .cal_done_i(done_e && done_o), .settled_i(settled),
    .lock_i(lock_o), .sub_lock_i(sub_lock_e || sub_lock_o), .errs_i(errs), .state_o,
    .idle_o(idle), .cal_o(cal), .cal_start_o(cal_start), .lms_en_o(lms_en),
    .lms_clear_o(lms_clear), .chk_clear_o(chk_clear), .fault_o, .cause_o,
    .fstate_o(fstate)
  );

  regs u_regs (
    .clk_i, .rst_ni, .psel_i, .penable_i, .pwrite_i, .paddr_i, .pwdata_i, .prdata_o,
    .pready_o, .pslverr_o,
    .state_i(state_o), .fault_i(fault_o), .cause_i(cause_o), .fstate_i(fstate),
    .oor_e_i(oor_e_o), .oor_o_i(oor_o_o), .lock_i(lock_o), .sub_lock_e_i(sub_lock_e),
    .sub_lock_o_i(sub_lock_o), .boost_pin_i(boost_pin),
    .dlev_pin_i(dlev_pin), .settled_i(settled),
    .cal_i(cal_o), .boost_i(boost_o), .trim_e_i(trim_e_o), .trim_o_i(trim_o_o), .dlev_i(dlev_o),
    .bits_i(bits), .errs_i(errs),
    .start_o(start), .restart_o(restart), .ovr_o(ovr), .ovr_cal_o(ovr_cal),
    .ovr_boost_o(ovr_boost), .ovr_trim_e_o(ovr_trim_e), .ovr_trim_o_o(ovr_trim_o),
    .ovr_dlev_o(ovr_dlev), .nvote_o(nvote), .settle_o(settle), .vote_o(vote), .turns_o(turns),
    .hold_o(hold), .win_o(win), .cal_to_o(cal_to), .adapt_to_o(adapt_to), .chk_to_o(chk_to),
    .chk_win_o(chk_win), .chk_maxerr_o(chk_maxerr)
  );

  // The loops' configuration: loaded while the sequencer is idle, so a register written in any
  // other state_o reaches them at the next start. Two-cycle paths from the registers: the
  // sequencer leaves idle two ckw or more after the last register write lands (APB's setup
  // phase, then the start bit's own write).
  always_ff @(posedge clk_i) begin
    if (idle) begin
      nvote_sh   <= nvote;
      settle_sh  <= settle;
      vote_sh    <= vote;
      turns_sh   <= turns;
      hold_sh    <= hold;
      win_sh     <= win;
      cal_to_sh  <= cal_to;
      adapt_to_sh <= adapt_to;
      chk_to_sh  <= chk_to;
      chk_win_sh <= chk_win;
      chk_max_sh <= chk_maxerr;
    end
  end

  // codes to the analog, or the override register's
  assign cal_o    = ovr ? ovr_cal    : cal;
  assign boost_o  = ovr ? ovr_boost  : boost;
  assign trim_e_o = ovr ? ovr_trim_e : trim_e;
  assign trim_o_o = ovr ? ovr_trim_o : trim_o;
  assign dlev_o   = ovr ? ovr_dlev   : dlev;


endmodule
