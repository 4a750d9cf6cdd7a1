`timescale 1ns/1ps
// Bring-up sequencer: idle until the start bit, then cal -> adapt -> cal at the trained boost
// code -> check -> run. Each state but idle and run has a time-out in ckw cycles. An out-of-range
// trim is only a flag: the check state decides whether the lane works. No lock in check is cause
// errors when one data slicer's own bits were PRBS7 (the pattern arrives, broken), else no_lock.

module seq (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        restart_i,
  input  logic [19:0] cal_to_i,
  input  logic [19:0] adapt_to_i,
  input  logic [19:0] chk_to_i,      // lock wait
  input  logic [19:0] chk_win_i,     // ckw counted after lock
  input  logic [15:0] chk_maxerr_i,
  input  logic        cal_done_i,    // both slicers
  input  logic        settled_i,
  input  logic        lock_i,
  input  logic        sub_lock_i,    // one data slicer's own bits are PRBS7
  input  logic [31:0] errs_i,
  output logic [2:0]  state_o,
  output logic        idle_o,
  output logic        cal_o,
  output logic        cal_start_o,
  output logic        lms_en_o,
  output logic        lms_clear_o,
  output logic        chk_clear_o,
  output logic        fault_o,
  output logic [1:0]  cause_o,
  output logic [2:0]  fstate_o       // state the fault came from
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
  logic        clr;                  // the count restarts
  logic        seen_q, seen_d;       // lock seen in check
  logic        sub_q, sub_d;         // a slicer's own lock seen in check
  logic [1:0]  cause_q, cause_d;
  logic [2:0]  fstate_q, fstate_d;
  logic        first_q;              // cnt_q = 0: a state's first ckw
  // the count against each time-out and the errors against their limit, registered: each acts
  // one ckw after the count reaches it, and not in a state's first ckw
  logic        calto_q, adaptto_q, chkto_q, chkwin_q, errs_q;

  always_comb begin
    state_d  = state_q;
    clr      = 1'b0;
    seen_d   = seen_q;
    sub_d    = sub_q;
    cause_d  = cause_q;
    fstate_d = fstate_q;

    case (state_q)
      SIdle: begin
        clr = 1'b1;
        if (start_i) state_d = SCal;
      end
      SCal, SCal2: begin
        if (!first_q && cal_done_i) begin
          state_d = (state_q == SCal) ? SAdapt : SCheck;
          clr     = 1'b1;
          seen_d  = 1'b0;
          sub_d   = 1'b0;
        end else if (calto_q && !first_q) begin
          state_d = SFault;
          cause_d = CTimeout;
        end
      end
      SAdapt: begin
        if (settled_i) begin
          state_d = SCal2;
          clr     = 1'b1;
        end else if (adaptto_q && !first_q) begin
          state_d = SFault;
          cause_d = CTimeout;
        end
      end
      SCheck: begin
        if (!seen_q) begin
          if (!first_q && sub_lock_i) sub_d = 1'b1;
          if (!first_q && lock_i) begin
            seen_d = 1'b1;
            clr    = 1'b1;
          end else if (chkto_q && !first_q) begin
            state_d = SFault;
            cause_d = sub_q ? CErrors : CNoLock;
          end
        end else if (!lock_i || errs_q) begin
          state_d = SFault;
          cause_d = CErrors;
        end else if (chkwin_q && !first_q) begin
          state_d = SRun;
        end
      end
      SRun: ;
      SFault: ;
      default: state_d = SFault;
    endcase

    if (state_d == SFault && state_q != SFault) fstate_d = state_q;

    if (restart_i) begin
      state_d  = SIdle;
      clr      = 1'b1;
      seen_d   = 1'b0;
      sub_d    = 1'b0;
      cause_d  = CNone;
      fstate_d = SIdle;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q  <= SIdle;
      cnt_q    <= '0;
      first_q  <= 1'b1;
      wrap_q   <= 1'b0;
      seen_q   <= 1'b0;
      sub_q    <= 1'b0;
      cause_q  <= CNone;
      fstate_q <= SIdle;
      calto_q   <= 1'b0;
      adaptto_q <= 1'b0;
      chkto_q   <= 1'b0;
      chkwin_q  <= 1'b0;
      errs_q    <= 1'b0;
    end else begin
      state_q  <= state_d;
      cnt_q[9:0] <= clr ? '0 : cnt_q[9:0] + 10'd1;
      wrap_q     <= !clr && (cnt_q[9:0] == 10'h3FE);
      if (clr) cnt_q[19:10] <= '0;
      else if (wrap_q) cnt_q[19:10] <= cnt_q[19:10] + 10'd1;
      first_q  <= clr;
      seen_q   <= seen_d;
      sub_q    <= sub_d;
      cause_q  <= cause_d;
      fstate_q <= fstate_d;
      calto_q   <= (cnt_q >= cal_to_i);
      adaptto_q <= (cnt_q >= adapt_to_i);
      chkto_q   <= (cnt_q >= chk_to_i);
      chkwin_q  <= (cnt_q >= chk_win_i);
      errs_q    <= (errs_i > 32'(chk_maxerr_i));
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
