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
  logic [9:0] ltot, btot;
  logic [8:0] lge, lle, bge, ble;    // acc + s >= T, acc + s <= -T, for s = -4 .. 4
  logic [8:0] linc, binc;            // turn count steps, for each s
  logic [8:0] lclr, bclr;            // hold count restarts, for each s
  logic       vz;
  logic [1:0] hcy;
  logic       lu_inc, ld_inc, lh_inc, bu_inc, bd_inc, bh_inc;
  logic [9:0] vs_l, vs_b;
  logic [3:0] il, ib;                // s + 4
  logic [8:0] sl, sb;                // the same, one-hot: each select a light load
  logic       b_on;
  logic       l_up, l_dn, b_up, b_dn;
  logic       lt_inc, bt_inc;
  logic       l_held, b_held;

  assign dprev = {do_i[2:0], oprev_q};
  assign b_on  = (lturn_q != 8'd0);
  assign use_l = en_i ? de_i : 4'b0000;
  assign use_b = b_on ? use_l : 4'b0000;
  // vote sums of the samples alone: en and b_on pick the sum 0 (index 4) at the select below
  assign vs_l  = 10'($countones(de_i & up_l)) * 10'd2 - 10'($countones(de_i));
  assign vs_b  = 10'($countones(de_i & up_b)) * 10'd2 - 10'($countones(de_i));
  assign il    = en_i ? 4'(vs_l[3:0] + 4'd4) : 4'd4;
  assign ib    = (en_i && b_on) ? 4'(vs_b[3:0] + 4'd4) : 4'd4;
  assign sl    = 9'(1) << il;
  assign sb    = 9'(1) << ib;
  assign up_l  = ee_i;
  assign up_b  = ~(ee_i ^ dprev);    // sign(e) * sign(d_k-1) > 0

  // votes: +1 for each used sample that says up, -1 for each that says down
  assign sum_l = 10'($countones(use_l & up_l)) * 10'd2 - 10'($countones(use_l));
  assign sum_b = 10'($countones(use_b & up_b)) * 10'd2 - 10'($countones(use_b));
  assign ltot  = lacc_q + sum_l;
  assign btot  = bacc_q + sum_b;

  // The compares against +-T for each of the nine vote sums s, from the registered counter and T
  // while the votes are counted; the sum only selects one (|acc| < T <= 255: nothing wraps).
  // Each compare is the sign of acc + s -+ T as one sum of three (acc, vote, a constant), by
  // carry-save and Kogge-Stone carries (a + maps to a ripple carry); with T = 0 (taken as 1) it is
  // acc against a constant.
  assign vz = (vote_i == 8'd0);
  for (genvar k = 0; k < 9; k++) begin : g_cmp
    logic [3:0] sgn;                 // signs of: acc+s-T, acc+s+T-1 for dLev, then for boost
    for (genvar t = 0; t < 4; t++) begin : g_t
      localparam logic [15:0] C = (t % 2 == 0) ? 16'(k - 3) : 16'(k - 5);
      logic [15:0] a, b;
      assign a = (t < 2) ? 16'($signed(lacc_q)) : 16'($signed(bacc_q));
      assign b = (t % 2 == 0) ? ~{8'd0, vote_i} : {8'd0, vote_i};
      logic [15:0] x, y, g0, p0, g1, p1, g2, p2, g3, p3, g4;
      assign x  = a ^ b ^ C;
      assign y  = {((a) & (b) | (a) & (C) | (b) & (C)) << 1};
      assign g0 = x & y;
      assign p0 = x ^ y;
      assign g1 = g0 | (p0 & (g0 << 1));
      assign p1 = p0 & (p0 << 1);
      assign g2 = g1 | (p1 & (g1 << 2));
      assign p2 = p1 & (p1 << 2);
      assign g3 = g2 | (p2 & (g2 << 4));
      assign p3 = p2 & (p2 << 4);
      assign g4 = g3 | (p3 & (g3 << 8));
      assign sgn[t] = p0[15] ^ g4[14];
    end
    assign lge[k] = vz ? ($signed(lacc_q) >= $signed(10'(5 - k))) : !sgn[0];  // acc + s >= T
    assign lle[k] = vz ? ($signed(lacc_q) <= $signed(10'(3 - k))) : sgn[1];   // acc + s <= -T
    assign bge[k] = vz ? ($signed(bacc_q) >= $signed(10'(5 - k))) : !sgn[2];
    assign ble[k] = vz ? ($signed(bacc_q) <= $signed(10'(3 - k))) : sgn[3];
  end

  // whether the turn count steps, for each sum, from the registers alone
  assign lu_inc = lt_inc && ((dlev_q == 6'd63) || !ldir_q);
  assign ld_inc = lt_inc && ((dlev_q == 6'd0) || ldir_q);
  assign lh_inc = lt_inc && l_held;
  assign bu_inc = bt_inc && ((boost_q == 3'd7) || !bdir_q);
  assign bd_inc = bt_inc && ((boost_q == 3'd0) || bdir_q);
  assign bh_inc = bt_inc && b_held;
  for (genvar k = 0; k < 9; k++) begin : g_inc
    assign linc[k] = lge[k] ? lu_inc : lle[k] ? ld_inc : lh_inc;
    assign binc[k] = bge[k] ? bu_inc : ble[k] ? bd_inc : bh_inc;
    assign lclr[k] = lge[k] || lle[k] || l_held;   // the hold count restarts
    assign bclr[k] = bge[k] || ble[k] || b_held;
  end
  assign l_up  = |(lge & sl);
  assign l_dn  = |(lle & sl);
  assign b_up  = |(bge & sb);
  assign b_dn  = |(ble & sb);

  // hold - 1 <= count: the carry out of count + ~hold + 2
  for (genvar t = 0; t < 2; t++) begin : g_hold
    logic [16:0] a, b;
    assign a = {1'b0, (t == 0) ? lhold_q : bhold_q};
    assign b = {1'b0, ~hold_i};
    logic [16:0] x, y, g0, p0, g1, p1, g2, p2, g3, p3, g4;
    assign x  = a ^ b ^ 17'd2;
    assign y  = {((a) & (b) | (a) & (17'd2) | (b) & (17'd2)) << 1};
    assign g0 = x & y;
    assign p0 = x ^ y;
    assign g1 = g0 | (p0 & (g0 << 1));
    assign p1 = p0 & (p0 << 1);
    assign g2 = g1 | (p1 & (g1 << 2));
    assign p2 = p1 & (p1 << 2);
    assign g3 = g2 | (p2 & (g2 << 4));
    assign p3 = p2 & (p2 << 4);
    assign g4 = g3 | (p3 & (g3 << 8));
    assign hcy[t] = p0[16] ^ g4[15];
  end
  assign l_held = en_i && (hold_i != 16'd0) && hcy[0];
  assign b_held = en_i && b_on && (hold_i != 16'd0) && hcy[1];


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
    lhold_d = |(lclr & sl) ? '0 : en_i ? lhold_q + 16'd1 : lhold_q;
    bhold_d = |(bclr & sb) ? '0 : (en_i && b_on) ? bhold_q + 16'd1 : bhold_q;

    // dLev: step at +-T (a turn on a hold: the turn and hold counts above)
    if (l_up) begin
      lacc_d = '0;
      if (dlev_q == 6'd63) begin
        lpin_d = 1'b1;
      end else begin
        dlev_d = dlev_q + 6'd1;
      end
      ldir_d = 1'b1;
    end else if (l_dn) begin
      lacc_d = '0;
      if (dlev_q == 6'd0) begin
        lpin_d = 1'b1;
      end else begin
        dlev_d = dlev_q - 6'd1;
      end
      ldir_d = 1'b0;
    end

    // boost: step at +-T
    if (b_up) begin
      bacc_d = '0;
      if (boost_q == 3'd7) begin
        bpin_d = 1'b1;
      end else begin
        boost_d = boost_q + 3'd1;
      end
      bdir_d = 1'b1;
    end else if (b_dn) begin
      bacc_d = '0;
      if (boost_q == 3'd0) begin
        bpin_d = 1'b1;
      end else begin
        boost_d = boost_q - 3'd1;
      end
      bdir_d = 1'b0;
    end

    if (|(linc & sl)) lturn_d = lturn_q + 8'd1;
    if (|(binc & sb)) bturn_d = bturn_q + 8'd1;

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
