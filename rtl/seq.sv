`timescale 1ns/1ps
// Bring-up sequencer: reset -> cal -> adapt -> cal at the trained boost code -> check -> run.
// Each state but run has a time-out in ckw cycles. An out-of-range trim is only a flag: the check
// state decides whether the lane works. No lock in check is cause errors when one data slicer's
// own bits were PRBS7 (the pattern arrives, broken), else no_lock.

module seq (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        en_i,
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
  output logic        cal_o,
  output logic        cal_start_o,
  output logic        lms_en_o,
  output logic        lms_clear_o,
  output logic        chk_clear_o,
  output logic        fault_o,
  output logic [1:0]  cause_o,
  output logic [2:0]  fstate_o       // state the fault came from
);

  localparam logic [2:0] SReset = 3'd0;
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
  logic [19:0] cnt_q, cnt_d;
  logic        seen_q, seen_d;       // lock seen in check
  logic        sub_q, sub_d;         // a slicer's own lock seen in check
  logic [1:0]  cause_q, cause_d;
  logic [2:0]  fstate_q, fstate_d;

  logic        errs_over;
  logic        cal_over, adapt_over, chk_over, win_over;   // cnt_q >= each time-out
  logic [19:0] cnt_inc;              // cnt_q + 1, each bit from its own prefix AND (no ripple)

  assign cnt_inc[0] = !cnt_q[0];
  for (genvar i = 1; i < 20; i++) begin : g_inc
    assign cnt_inc[i] = cnt_q[i] ^ (&cnt_q[i-1:0]);
  end

  // a >= b with Kogge-Stone carries (>= maps to a ripple carry): maxerr, then the time-outs
  logic [4:0] ge;
  for (genvar t = 0; t < 5; t++) begin : g_ge
    logic [31:0] a, b, g0, p0, g1, p1, g2, p2, g3, p3, g4, p4, g5;
    assign a  = (t == 0) ? {16'd0, chk_maxerr_i} : 32'(cnt_q);
    assign b  = (t == 0) ? errs_i : (t == 1) ? 32'(cal_to_i) : (t == 2) ? 32'(adapt_to_i) :
                (t == 3) ? 32'(chk_to_i) : 32'(chk_win_i);
    assign g0 = a & ~b;
    assign p0 = ~(a ^ b);
    assign g1 = g0 | (p0 & (g0 << 1));
    assign p1 = p0 & {p0[30:0], 1'b1};
    assign g2 = g1 | (p1 & (g1 << 2));
    assign p2 = p1 & {p1[29:0], 2'b11};
    assign g3 = g2 | (p2 & (g2 << 4));
    assign p3 = p2 & {p2[27:0], 4'hF};
    assign g4 = g3 | (p3 & (g3 << 8));
    assign p4 = p3 & {p3[23:0], 8'hFF};
    assign g5 = g4 | (p4 & (g4 << 16));
    assign ge[t] = g5[31] | (p4[31] & p4[15]);   // greater, or equal
  end
  assign errs_over  = !ge[0];
  assign cal_over   = ge[1];
  assign adapt_over = ge[2];
  assign chk_over   = ge[3];
  assign win_over   = ge[4];

  always_comb begin
    state_d  = state_q;
    cnt_d    = (&cnt_q) ? cnt_q : cnt_inc;
    seen_d   = seen_q;
    sub_d    = sub_q;
    cause_d  = cause_q;
    fstate_d = fstate_q;

    case (state_q)
      SReset: begin
        cnt_d = '0;
        if (en_i) state_d = SCal;
      end
      SCal, SCal2: begin
        if (cnt_q >= 20'd2 && cal_done_i) begin
          state_d = (state_q == SCal) ? SAdapt : SCheck;
          cnt_d   = '0;
          seen_d  = 1'b0;
          sub_d   = 1'b0;
        end else if (cal_over) begin
          state_d = SFault;
          cause_d = CTimeout;
        end
      end
      SAdapt: begin
        if (settled_i) begin
          state_d = SCal2;
          cnt_d   = '0;
        end else if (adapt_over) begin
          state_d = SFault;
          cause_d = CTimeout;
        end
      end
      SCheck: begin
        if (!seen_q) begin
          if (cnt_q != '0 && sub_lock_i) sub_d = 1'b1;
          if (cnt_q != '0 && lock_i) begin
            seen_d = 1'b1;
            cnt_d  = '0;
          end else if (chk_over) begin
            state_d = SFault;
            cause_d = sub_q ? CErrors : CNoLock;
          end
        end else if (!lock_i || errs_over) begin
          state_d = SFault;
          cause_d = CErrors;
        end else if (win_over) begin
          state_d = SRun;
        end
      end
      SRun: ;
      SFault: ;
      default: state_d = SFault;
    endcase

    if (state_d == SFault && state_q != SFault) fstate_d = state_q;

    if (restart_i) begin
      state_d  = SReset;
      cnt_d    = '0;
      seen_d   = 1'b0;
      sub_d    = 1'b0;
      cause_d  = CNone;
      fstate_d = SReset;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q  <= SReset;
      cnt_q    <= '0;
      seen_q   <= 1'b0;
      sub_q    <= 1'b0;
      cause_q  <= CNone;
      fstate_q <= SReset;
    end else begin
      state_q  <= state_d;
      cnt_q    <= cnt_d;
      seen_q   <= seen_d;
      sub_q    <= sub_d;
      cause_q  <= cause_d;
      fstate_q <= fstate_d;
    end
  end

  assign state_o     = state_q;
  assign cal_o       = (state_q == SCal) || (state_q == SCal2);
  assign cal_start_o = cal_o && (cnt_q == '0);
  assign lms_en_o    = (state_q == SAdapt);
  assign lms_clear_o = (state_q == SReset);
  assign chk_clear_o = (state_q == SCheck) && (cnt_q == '0) && !seen_q;
  assign fault_o     = (state_q == SFault);
  assign cause_o     = cause_q;
  assign fstate_o    = fstate_q;

endmodule
