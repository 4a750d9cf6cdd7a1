`timescale 1ns/1ps
// Bring-up sequencer: idle until the start bit, then cal -> adapt -> cal at the trained boost
// code -> check -> run. Each state but idle and run has a time-out in ckw cycles. An out-of-range
// trim is only a flag: the check state decides whether the lane works. No lock in check is cause
// errors when one data slicer's own bits were PRBS7 (the pattern arrives, broken), else no_lock.

module seq (
  input  logic        clk_i, rst_ni,
  input  logic        start_i, restart_i,
  input  logic [19:0] cal_to_i, adapt_to_i,
  input  logic [19:0] chk_to_i,           // lock wait
  input  logic [19:0] chk_win_i,          // ckw counted after lock
  input  logic [15:0] chk_maxerr_i,
  input  logic        cal_done_i,         // both slicers
  input  logic        settled_i, lock_i,
  input  logic        sub_lock_i,         // one data slicer's own bits are PRBS7
  input  logic [31:0] errs_i,
  output logic [2:0]  state_o,
  output logic        idle_o, cal_o, cal_start_o, lms_en_o, lms_clear_o, chk_clear_o, fault_o,
  output logic [1:0]  cause_o,
  output logic [2:0]  fstate_o            // state the fault came from
);

  localparam logic [2:0] SIdle  = 3'd0;
  localparam logic [2:0] SCal   = 3'd1;
  localparam logic [2:0] SAdapt = 3'd2;
  localparam logic [2:0] SCal2  = 3'd3;
  localparam logic [2:0] SCheck = 3'd4;
  localparam logic [2:0] SRun   = 3'd5;
  localparam logic [2:0] SFault = 3'd6;

  localparam logic [1:0] CNone    = 2'd0;
  localparam logic [1:0] CNoLock  = 2'd1;
  localparam logic [1:0] CTimeout = 2'd2;
  localparam logic [1:0] CErrors  = 2'd3;

  logic [2:0]  state_q, state_d;
  logic [19:0] cnt_q;                // ckw in this state: the upper half steps as the lower wraps
  logic        wrap_q;               // the lower half all ones
  logic        first_q;              // cnt_q = 0: a state's first ckw
  logic        clr;                  // the count restarts
  logic        seen_q, seen_d;       // lock seen in check
  logic        sub_q, sub_d;         // a slicer's own lock seen in check
  logic [1:0]  cause_q, cause_d;
  logic [2:0]  fstate_q;
  logic [19:0] limit;                // this state's time-out
  // the count against the time-out and the errors against their limit, registered: each acts one
  // ckw after the count reaches it, and not in a state's first ckw
  logic        over_q, errs_q;
  logic        over;
  logic        timed;                // cal, adapt and cal2 end in fault at their time-out

  always_comb begin
    case (state_q)
      SAdapt:  limit = adapt_to_i;
      SCheck:  limit = seen_q ? chk_win_i : chk_to_i;
      default: limit = cal_to_i;
    endcase
  end
  assign over  = over_q && !first_q;
  assign timed = (state_q == SCal) || (state_q == SAdapt) || (state_q == SCal2);

  always_comb begin
    state_d = state_q;
    seen_d  = seen_q;
    sub_d   = sub_q;
    cause_d = cause_q;
    case (state_q)
      SIdle:  if (start_i) state_d = SCal;
      SCal:   if (!first_q && cal_done_i) state_d = SAdapt;
      SAdapt: if (settled_i) state_d = SCal2;
      SCal2:  if (!first_q && cal_done_i) state_d = SCheck;
      SCheck: begin
        if (!first_q && sub_lock_i) sub_d = 1'b1;
        if (seen_q && (!lock_i || errs_q)) cause_d = CErrors;
        else if (seen_q && over) state_d = SRun;
        else if (!seen_q && !first_q && lock_i) seen_d = 1'b1;
        else if (!seen_q && over) cause_d = sub_q ? CErrors : CNoLock;
      end
      SRun, SFault: ;
      default: cause_d = CErrors;
    endcase
    if (timed && state_d == state_q && over) cause_d = CTimeout;
    if (cause_d != cause_q) state_d = SFault;
    clr = (state_d != state_q) || (seen_d != seen_q) || (state_q == SIdle);
    if (state_d != state_q) begin
      seen_d = 1'b0;
      sub_d  = 1'b0;
    end
    if (restart_i) begin
      state_d = SIdle;
      clr     = 1'b1;
      seen_d  = 1'b0;
      sub_d   = 1'b0;
      cause_d = CNone;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q  <= SIdle;
      cnt_q    <= '0;
      wrap_q   <= 1'b0;
      first_q  <= 1'b1;
      seen_q   <= 1'b0;
      sub_q    <= 1'b0;
      cause_q  <= CNone;
      fstate_q <= SIdle;
      over_q   <= 1'b0;
      errs_q   <= 1'b0;
    end else begin
      state_q    <= state_d;
      cnt_q[9:0] <= clr ? '0 : cnt_q[9:0] + 10'd1;
      wrap_q     <= !clr && (cnt_q[9:0] == 10'h3FE);
      if (clr) cnt_q[19:10] <= '0;
      else if (wrap_q) cnt_q[19:10] <= cnt_q[19:10] + 10'd1;
      first_q  <= clr;
      seen_q   <= seen_d;
      sub_q    <= sub_d;
      cause_q  <= cause_d;
      if (restart_i) fstate_q <= SIdle;
      else if (state_d == SFault && state_q != SFault) fstate_q <= state_q;
      over_q   <= (cnt_q >= limit);
      errs_q   <= (errs_i > 32'(chk_maxerr_i));
    end
  end

  assign state_o     = state_q;
  assign idle_o      = (state_q == SIdle);
  assign cal_o       = (state_q == SCal) || (state_q == SCal2);
  assign cal_start_o = cal_o && first_q;
  assign lms_en_o    = (state_q == SAdapt);
  assign lms_clear_o = (state_q == SIdle);
  assign chk_clear_o = (state_q == SCheck) && first_q && !seen_q;
  assign fault_o     = (state_q == SFault);
  assign cause_o     = cause_q;
  assign fstate_o    = fstate_q;

endmodule
