`timescale 1ns/1ps
// Sign-sign LMS of the error-slicer level and the CTLE boost code, on even samples with d_k = 1
// (the error slicer compares with +dLev only): e_k = +1 when the sample lies above dLev.
//   dlev  += sign(e_k)
//   boost += sign(e_k) * sign(d_k-1), d_k-1 the odd bit before
// Each sum goes through a vote counter of +-T before a code step. A step that reverses the last
// one, a push against an end, or H ckw without a step (the votes balance) is a turn; the loops
// have settled after R turns each. A code pushed against an end is flagged. Boost votes start
// after dLev's first turn.

module sslms (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       clear_i,        // codes back to 0, flags and turns cleared
  input  logic       en_i,
  input  logic [3:0] de_i,
  input  logic [3:0] do_i,
  input  logic [3:0] ee_i,
  input  logic [7:0] vote_i,         // T
  input  logic [7:0] turns_i,        // R
  input  logic [15:0] hold_i,        // H, 0 = no turn on a hold
  output logic [2:0] boost_o,
  output logic [5:0] dlev_o,
  output logic       boost_pin_o,
  output logic       dlev_pin_o,
  output logic       settled_o
);

  logic [2:0] boost_q, boost_d;
  logic [5:0] dlev_q, dlev_d;
  logic [9:0] bacc_q, bacc_d;        // vote counters, two's complement
  logic [9:0] lacc_q, lacc_d;
  logic       bdir_q, bdir_d;        // last step up
  logic       ldir_q, ldir_d;
  logic [7:0] bturn_q, bturn_d;
  logic [7:0] lturn_q, lturn_d;
  logic       bpin_q, bpin_d;
  logic       lpin_q, lpin_d;
  logic [15:0] lhold_q, lhold_d;     // ckw since the last step
  logic [15:0] bhold_q, bhold_d;
  logic       oprev_q;               // o3 of the previous ckw

  logic [3:0] dprev;
  logic [3:0] use_l, use_b;
  logic [3:0] up_l, up_b;
  logic [9:0] sum_l, sum_b;
  logic [9:0] tv, ltot, btot;
  logic       b_on;
  logic       l_up, l_dn, b_up, b_dn;
  logic       lt_inc, bt_inc;
  logic       l_held, b_held;

  assign dprev = {do_i[2:0], oprev_q};
  assign b_on  = (lturn_q != 8'd0);
  assign use_l = en_i ? de_i : 4'b0000;
  assign use_b = b_on ? use_l : 4'b0000;
  assign up_l  = ee_i;
  assign up_b  = ~(ee_i ^ dprev);    // sign(e) * sign(d_k-1) > 0
  assign tv    = (vote_i == 8'd0) ? 10'd1 : {2'b00, vote_i};

  // votes: +1 for each used sample that says up, -1 for each that says down
  assign sum_l = 10'($countones(use_l & up_l)) * 10'd2 - 10'($countones(use_l));
  assign sum_b = 10'($countones(use_b & up_b)) * 10'd2 - 10'($countones(use_b));
  assign ltot  = lacc_q + sum_l;
  assign btot  = bacc_q + sum_b;
  assign l_up  = !ltot[9] && (ltot >= tv);
  assign l_dn  =  ltot[9] && ((-ltot) >= tv);
  assign b_up  = !btot[9] && (btot >= tv);
  assign b_dn  =  btot[9] && ((-btot) >= tv);

  assign l_held = en_i && (hold_i != 16'd0) && (lhold_q >= hold_i - 16'd1);
  assign b_held = en_i && b_on && (hold_i != 16'd0) && (bhold_q >= hold_i - 16'd1);

  assign lt_inc = (lturn_q != 8'hFF);
  assign bt_inc = (bturn_q != 8'hFF);

  always_comb begin
    dlev_d  = dlev_q;
    lacc_d  = ltot;
    ldir_d  = ldir_q;
    lturn_d = lturn_q;
    lpin_d  = lpin_q;
    boost_d = boost_q;
    bacc_d  = btot;
    bdir_d  = bdir_q;
    bturn_d = bturn_q;
    bpin_d  = bpin_q;
    lhold_d = en_i ? lhold_q + 16'd1 : lhold_q;
    bhold_d = (en_i && b_on) ? bhold_q + 16'd1 : bhold_q;

    // dLev: step at +-T, or a turn on a hold
    if (l_up || l_dn) lhold_d = '0;
    if (l_up) begin
      lacc_d = '0;
      if (dlev_q == 6'd63) begin
        lpin_d = 1'b1;
        if (lt_inc) lturn_d = lturn_q + 8'd1;
      end else begin
        dlev_d = dlev_q + 6'd1;
        if (!ldir_q && lt_inc) lturn_d = lturn_q + 8'd1;
      end
      ldir_d = 1'b1;
    end else if (l_dn) begin
      lacc_d = '0;
      if (dlev_q == 6'd0) begin
        lpin_d = 1'b1;
        if (lt_inc) lturn_d = lturn_q + 8'd1;
      end else begin
        dlev_d = dlev_q - 6'd1;
        if (ldir_q && lt_inc) lturn_d = lturn_q + 8'd1;
      end
      ldir_d = 1'b0;
    end else if (l_held) begin
      lhold_d = '0;
      if (lt_inc) lturn_d = lturn_q + 8'd1;
    end

    // boost: step at +-T, or a turn on a hold
    if (b_up || b_dn) bhold_d = '0;
    if (b_up) begin
      bacc_d = '0;
      if (boost_q == 3'd7) begin
        bpin_d = 1'b1;
        if (bt_inc) bturn_d = bturn_q + 8'd1;
      end else begin
        boost_d = boost_q + 3'd1;
        if (!bdir_q && bt_inc) bturn_d = bturn_q + 8'd1;
      end
      bdir_d = 1'b1;
    end else if (b_dn) begin
      bacc_d = '0;
      if (boost_q == 3'd0) begin
        bpin_d = 1'b1;
        if (bt_inc) bturn_d = bturn_q + 8'd1;
      end else begin
        boost_d = boost_q - 3'd1;
        if (bdir_q && bt_inc) bturn_d = bturn_q + 8'd1;
      end
      bdir_d = 1'b0;
    end else if (b_held) begin
      bhold_d = '0;
      if (bt_inc) bturn_d = bturn_q + 8'd1;
    end

    if (clear_i) begin
      dlev_d  = '0;
      lacc_d  = '0;
      ldir_d  = 1'b1;
      lturn_d = '0;
      lpin_d  = 1'b0;
      boost_d = '0;
      bacc_d  = '0;
      bdir_d  = 1'b1;
      bturn_d = '0;
      bpin_d  = 1'b0;
      lhold_d = '0;
      bhold_d = '0;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      dlev_q  <= '0;
      lacc_q  <= '0;
      ldir_q  <= 1'b1;
      lturn_q <= '0;
      lpin_q  <= 1'b0;
      boost_q <= '0;
      bacc_q  <= '0;
      bdir_q  <= 1'b1;
      bturn_q <= '0;
      bpin_q  <= 1'b0;
      lhold_q <= '0;
      bhold_q <= '0;
      oprev_q <= 1'b0;
    end else begin
      dlev_q  <= dlev_d;
      lacc_q  <= lacc_d;
      ldir_q  <= ldir_d;
      lturn_q <= lturn_d;
      lpin_q  <= lpin_d;
      boost_q <= boost_d;
      bacc_q  <= bacc_d;
      bdir_q  <= bdir_d;
      bturn_q <= bturn_d;
      bpin_q  <= bpin_d;
      lhold_q <= lhold_d;
      bhold_q <= bhold_d;
      oprev_q <= do_i[3];
    end
  end

  assign boost_o     = boost_q;
  assign dlev_o      = dlev_q;
  assign boost_pin_o = bpin_q;
  assign dlev_pin_o  = lpin_q;
  assign settled_o   = (lturn_q >= turns_i) && (bturn_q >= turns_i);

endmodule
