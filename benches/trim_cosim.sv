`timescale 1ns/1ps
// Trim bench sequencer (doc/benches.md, trim; doc/notes/trim-cosim-once.md)

module trim_cosim (
  input  logic [4:0]  in_i,   // clk, rst_n, q of slicer E, q of slicer O, ckw
  output logic [26:0] out_o,  // boost, trim_e[4:0], trim_o[4:0], vx_e[7:0], vx_o[7:0]
  output logic [10:0] aux_o   // force_e[1:0], force_o[1:0], show after 1, show after 0, fin,
                              // done_e, done_o, oor_e, oor_o (a port carries 32 bits at most)
);

  localparam logic [7:0] NVote    = 8'd1;  // one decision a step: the deck has no noise
  localparam logic [3:0] Settle   = 4'd3;  // one ckw period a step: each code read in the
                                           // first hold, about 4 % of a step short
  localparam int         CalPer   = 6;     // ckw periods from start to done: 6 steps of 4 cycles
  localparam int         StepsB   = 7;     // before: +-64 mV in 0.5 mV codes, to 1 mV
  localparam int         StepsA   = 5;     // after: +-16 mV (codes 96..160), to 1 mV
  localparam logic [7:0] Mid      = 8'd128;
  localparam logic [1:0] FPos = 2'b10, FNeg = 2'b01, FNone = 2'b00;

  logic clk, rst_n, q_e, q_o, ckw;
  assign {clk, rst_n, q_e, q_o, ckw} = in_i;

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

  // ckw phase of this ck0 edge: 1 at the first edge with ckw high (0.6 ns after its rise)
  logic       ckw_d;
  logic [1:0] ph_q, ph;
  assign ph = (ckw && !ckw_d) ? 2'd1 : ph_q + 2'd1;

  // a step a ckw period: E +150 mV, test after a 1, -150 mV, test after a 0 (ph 0 to 3), its vx
  // on ck0's fall; O one edge later; tests clear of the trim's dip after a ckw rise (doc/benches.md)
  typedef enum logic [2:0] {PIdle, PBis, PDrain, PCal, PBoost, PFin} per_t;
  per_t       pt;
  logic [1:0] round;          // 0: before, 1: boost 0, 2: boost 7
  logic [3:0] step, per;
  logic       synced;
  logic [8:0] la_e, ha_e, lb_e, hb_e, la_o, ha_o, lb_o, hb_o;  // searches after 1 (a), after 0 (b)
  logic [7:0] vx_e, vx_o;
  logic [1:0] f_e, f_o;
  logic       sh1, sh0, fin;

  logic [7:0] ta_e, tb_e, ta_o, tb_o;
  assign ta_e = 8'((la_e + ha_e) >> 1);
  assign tb_e = 8'((lb_e + hb_e) >> 1);
  assign ta_o = 8'((la_o + ha_o) >> 1);
  assign tb_o = 8'((lb_o + hb_o) >> 1);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      ckw_d <= 1'b0; ph_q <= 2'd0; synced <= 1'b0;
      pt <= PIdle; round <= '0; step <= '0; per <= '0;
      la_e <= 9'd0; ha_e <= 9'd256; lb_e <= 9'd0; hb_e <= 9'd256;
      la_o <= 9'd0; ha_o <= 9'd256; lb_o <= 9'd0; hb_o <= 9'd256;
      vx_e <= Mid; vx_o <= Mid; f_e <= FNone; f_o <= FNone;
      sh1 <= 1'b0; sh0 <= 1'b0; fin <= 1'b0; start <= 1'b0; boost <= 1'b0;
    end else begin
      ckw_d <= ckw;
      ph_q  <= ph;
      start <= 1'b0;
      if (ckw && !ckw_d) synced <= 1'b1;
      case (pt)
        PIdle: if (synced && ph == 2'd3) pt <= PBis;
        PBis: begin
          case (ph)
            2'd0: begin
              vx_e <= Mid; f_e <= FPos;
              vx_o <= (step != 0) ? tb_o : Mid; f_o <= FNone;
            end
            2'd1: begin
              vx_e <= ta_e; f_e <= FNone;
              vx_o <= Mid; f_o <= FPos;
              if (step != 0) begin
                if (q_e) hb_e <= {1'b0, tb_e}; else lb_e <= {1'b0, tb_e};
                if (q_o) hb_o <= {1'b0, tb_o}; else lb_o <= {1'b0, tb_o};
              end
            end
            2'd2: begin
              vx_e <= Mid; f_e <= FNeg;
              vx_o <= ta_o; f_o <= FNone;
            end
            default: begin
              vx_e <= tb_e; f_e <= FNone;
              vx_o <= Mid; f_o <= FNeg;
              if (q_e) ha_e <= {1'b0, ta_e}; else la_e <= {1'b0, ta_e};
              if (q_o) ha_o <= {1'b0, ta_o}; else la_o <= {1'b0, ta_o};
              step <= step + 4'd1;
              if (int'(step) == ((round == 2'd0) ? StepsB : StepsA) - 1) pt <= PDrain;
            end
          endcase
        end
        PDrain: begin
          case (ph)
            2'd0: begin
              vx_e <= Mid; f_e <= FNone;
              vx_o <= tb_o; f_o <= FNone;
            end
            2'd1: begin
              vx_o <= Mid; f_o <= FNone;
              if (q_e) hb_e <= {1'b0, tb_e}; else lb_e <= {1'b0, tb_e};
              if (q_o) hb_o <= {1'b0, tb_o}; else lb_o <= {1'b0, tb_o};
            end
            // each threshold shows on vx for one cycle, the middle of its last bracket
            2'd2: begin
              vx_e <= 8'(la_e + 9'd1); vx_o <= 8'(la_o + 9'd1); sh1 <= 1'b1;
              start <= (round == 2'd0);
            end
            default: begin
              vx_e <= 8'(lb_e + 9'd1); vx_o <= 8'(lb_o + 9'd1); sh1 <= 1'b0; sh0 <= 1'b1;
              per <= '0;
              if (round == 2'd0) pt <= PCal;
              else if (round == 2'd1) pt <= PBoost;
              else pt <= PFin;
            end
          endcase
        end
        PBoost: begin
          vx_e <= Mid; vx_o <= Mid; sh0 <= 1'b0;
          if (ph == 2'd0) boost <= 1'b1;
          if (ph == 2'd2) start <= 1'b1;
          if (ph == 2'd3) pt <= PCal;
        end
        PCal: begin
          // codes change at ph 3, 1.4 ns ahead of a ckw rise, read one period on
          vx_e <= Mid; vx_o <= Mid; sh0 <= 1'b0;
          if (ph == 2'd3) begin
            per <= per + 4'd1;
            if (int'(per) == CalPer - 1) begin
              pt <= PBis; step <= '0; round <= round + 2'd1;
              la_e <= 9'd96; ha_e <= 9'd160; lb_e <= 9'd96; hb_e <= 9'd160;
              la_o <= 9'd96; ha_o <= 9'd160; lb_o <= 9'd96; hb_o <= 9'd160;
            end
          end
        end
        default: begin
          vx_e <= Mid; vx_o <= Mid; sh0 <= 1'b0; fin <= 1'b1;
        end
      endcase
    end
  end

  // E's vx on ck0's fall
  logic [7:0] vx_eh;
  logic [1:0] f_eh;
  always_ff @(negedge clk) begin
    vx_eh <= vx_e; f_eh <= f_e;
  end

  assign out_o = {boost, trim_e, trim_o, vx_eh, vx_o};
  assign aux_o = {f_eh, f_o, sh1, sh0, fin, done_e, done_o, oor_e, oor_o};

endmodule
