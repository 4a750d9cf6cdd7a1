`timescale 1ns/1ps
// Trim bench sequencer (doc/notes/trim-cosim-once.md)

module trim_cosim (
  input  logic [3:0]  in_i,   // clk, rst_n, q of slicer E, q of slicer O
  output logic [30:0] out_o   // boost, trim_e[4:0], trim_o[4:0], vx_e[7:0], vx_o[7:0],
                              // done_e, done_o, oor_e, oor_o
);

  localparam logic [7:0] NVote   = 8'd1;  // one decision a step: the deck has no noise
  localparam logic [3:0] Settle  = 4'd2;  // trim DAC settles in 2 ns to 1.4 % of a step
  localparam int         CalWait = 20;    // time-out: offset_cal ends 18 cycles after start
  localparam int         BstWait = 4;     // CTLE after the boost step: 0.1 mV differential in 2 ns
  localparam int         BisSteps = 8;    // before: +-64 mV in 0.5 mV codes, to 0.5 mV
  localparam int         BisStepsA = 6;   // after: +-16 mV (codes 96..160), to 0.5 mV
  localparam logic [7:0] EndE = 8'd0;     // end mark on vx: codes no search reaches together
  localparam logic [7:0] EndO = 8'd255;

  logic clk, rst_n, q_e, q_o;
  assign {clk, rst_n, q_e, q_o} = in_i;

  // the RTL under test
  logic       start, boost;
  logic [4:0] trim_e, trim_o;
  logic       busy_e, busy_o, done_e, done_o, oor_e, oor_o;

  offset_cal u_cal_e (
    .clk_i(clk), .rst_ni(rst_n), .start_i(start), .nvote_i(NVote), .settle_i(Settle),
    .dec_i({4{q_e}}), .trim_o(trim_e), .busy_o(busy_e), .done_o(done_e), .oor_o(oor_e)
  );

  offset_cal u_cal_o (
    .clk_i(clk), .rst_ni(rst_n), .start_i(start), .nvote_i(NVote), .settle_i(Settle),
    .dec_i({4{q_o}}), .trim_o(trim_o), .busy_o(busy_o), .done_o(done_o), .oor_o(oor_o)
  );

  // bench sequencer and bisection
  // a step: two decisions at one test value; 1 1 offset below, 0 0 above,
  // 1 0 or 0 1 equally often there: the search ends.
  // four cycles a step: the first decision read after a new vx is slicer E's
  // at the edge where vx reaches the deck, taken on the old one behind its
  // preamp (doc/notes/trim-preamp-void-decision.md)
  typedef enum logic [2:0] {Idle, Bisect, Show, Cal, Boost, Hold} phase_t;
  phase_t     phase;
  logic [1:0] round;          // 0: before, 1: boost 0, 2: boost 7
  logic [7:0] wait_c;
  logic [3:0] step;
  logic [1:0] sub;            // cycle within a step
  logic       da_e, da_o;     // first decision at the test value
  logic [7:0] lo_e, hi_e, lo_o, hi_o;
  logic [7:0] vx_e, vx_o;

  // one bisection update from the two decisions a, b at the test value t;
  // lo = hi: the search has ended, and t stays
  function automatic logic [23:0] bis(input logic a, b, input logic [7:0] lo, hi, t);
    logic [7:0] lo_n, hi_n, t_n;
    lo_n = lo; hi_n = hi;
    if (a && b)        hi_n = t;
    else if (!a && !b) lo_n = t;
    else begin lo_n = t; hi_n = t; end
    t_n = 8'(({1'b0, lo_n} + {1'b0, hi_n} + 9'd1) >> 1);
    return {lo_n, hi_n, t_n};
  endfunction

  // the update of both searches at this step, and whether both have ended
  logic [23:0] nx_e, nx_o;
  logic        ended;
  assign nx_e  = bis(da_e, q_e, lo_e, hi_e, vx_e);
  assign nx_o  = bis(da_o, q_o, lo_o, hi_o, vx_o);
  assign ended = (nx_e[23:16] == nx_e[15:8]) && (nx_o[23:16] == nx_o[15:8]);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      phase <= Idle; round <= '0; wait_c <= 8'd2; step <= '0; sub <= '0;
      da_e <= 1'b0; da_o <= 1'b0;
      lo_e <= 8'd0; hi_e <= 8'd255; lo_o <= 8'd0; hi_o <= 8'd255;
      vx_e <= 8'd128; vx_o <= 8'd128; start <= 1'b0; boost <= 1'b0;
    end else begin
      start <= 1'b0;
      case (phase)
        Idle: begin
          if (wait_c != 0) wait_c <= wait_c - 8'd1;
          else begin
            phase <= Bisect; step <= '0; sub <= '0;
            lo_e <= 8'd0; hi_e <= 8'd255; lo_o <= 8'd0; hi_o <= 8'd255;
          end
        end
        Bisect: begin
          case (sub)
            2'd0: begin
              sub <= 2'd1;
              if (step != 0) begin
                {lo_e, hi_e, vx_e} <= nx_e;
                {lo_o, hi_o, vx_o} <= nx_o;
              end else begin
                vx_e <= 8'd128; vx_o <= 8'd128;
              end
              // the last step, or both searches ended: the result shows for one cycle
              if ((int'(step) == ((round == 2'd0) ? BisSteps : BisStepsA)) ||
                  ((step != 0) && ended)) begin
                phase <= Show; wait_c <= 8'd0;
              end
            end
            2'd1, 2'd2: sub <= sub + 2'd1;
            default: begin
              da_e <= q_e; da_o <= q_o;
              sub <= 2'd0; step <= step + 4'd1;
            end
          endcase
        end
        Show: begin
          if (wait_c != 0) wait_c <= wait_c - 8'd1;
          else if (round == 2'd2) begin
            phase <= Hold; vx_e <= EndE; vx_o <= EndO;
          end
          else if (round == 2'd1) begin
            phase <= Boost; boost <= 1'b1; wait_c <= 8'(BstWait); vx_e <= 8'd128; vx_o <= 8'd128;
          end else begin
            phase <= Cal; start <= 1'b1; wait_c <= 8'(CalWait); vx_e <= 8'd128; vx_o <= 8'd128;
          end
        end
        Cal: begin
          // on to the bisection the cycle after both calibrations end (or at the time-out)
          if (wait_c != 0) wait_c <= wait_c - 8'd1;
          if ((wait_c == 0) ||
              ((int'(wait_c) < CalWait - 1) && !busy_e && !busy_o && done_e && done_o)) begin
            phase <= Bisect; step <= '0; sub <= '0; round <= round + 2'd1;
            lo_e <= 8'd96; hi_e <= 8'd160; lo_o <= 8'd96; hi_o <= 8'd160;
          end
        end
        Boost: begin
          if (wait_c != 0) wait_c <= wait_c - 8'd1;
          else begin
            phase <= Cal; start <= 1'b1; wait_c <= 8'(CalWait);
          end
        end
        default: ;
      endcase
    end
  end

  assign out_o = {boost, trim_e, trim_o, vx_e, vx_o, done_e, done_o, oor_e, oor_o};

endmodule
