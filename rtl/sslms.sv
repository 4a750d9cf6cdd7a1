`timescale 1ns/1ps
// Sign-sign LMS of the error-slicer level and the CTLE boost code, on even samples with d_k = 1
// (the error slicer compares with +dLev only): e_k = +1 when the sample lies above dLev.
//   dlev  += sign(e_k)
//   boost += sign(e_k) * sign(d_k-1), d_k-1 the odd bit before
// Each ckw's votes are summed into a register. Each code keeps two counts, the net votes still
// wanted for a step up and for a step down, both T after a step; a code steps when one of its
// registered counts reaches 0. After a step of either code the votes of the next Drop ckw are
// dropped. A step that reverses the last one, a push against an end, or H ckw without a step
// (the votes balance) is a turn; the loops have settled after R turns each. A code pushed
// against an end is flagged. Boost votes start after dLev's first turn.

module sslms (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,       // codes back to 0, flags and turns cleared
  input  logic        en_i,
  input  logic [3:0]  de_i,
  input  logic [3:0]  do_i,
  input  logic [3:0]  ee_i,
  input  logic [7:0]  vote_i,        // T, at least 1
  input  logic [7:0]  turns_i,       // R
  input  logic [15:0] hold_i,        // H, 0 = no turn on a hold
  output logic [2:0]  boost_o,
  output logic [5:0]  dlev_o,
  output logic        boost_pin_o,
  output logic        dlev_pin_o,
  output logic        settled_o
);

  // ckw after a code step whose votes are dropped: the input flops and the vote register (2),
  // the word the demultiplexers load on the step's own ckw falling, sliced before the step (1),
  // and the next, whose first bits meet the CTLE still settling (1; 2 ns to 0.1 mV)
  localparam logic [2:0] Drop = 3'd4;

  logic [2:0]  boost_q, boost_d;
  logic [5:0]  dlev_q, dlev_d;
  logic [3:0]  lsum_q, bsum_q;       // this ckw's votes, -4 .. 4
  logic [10:0] lup_q, lup_d;         // votes still wanted for a step up, two's complement
  logic [10:0] ldn_q, ldn_d;         // and for a step down
  logic [10:0] bup_q, bup_d;
  logic [10:0] bdn_q, bdn_d;
  logic [2:0]  quiet_q, quiet_d;     // ckw of votes still to drop
  logic        ldir_q, ldir_d;       // last step up
  logic        bdir_q, bdir_d;
  logic [7:0]  lturn_q;              // turns, each counted in the ckw after it
  logic [7:0]  bturn_q;
  logic        lturn_d, bturn_d;     // a turn now
  logic        lturn_p, bturn_p;     // a turn to count
  logic        lpin_q, lpin_d;
  logic        bpin_q, bpin_d;
  logic [15:0] lhold_q, lhold_d;     // ckw since the last step or turn
  logic [15:0] bhold_q, bhold_d;
  logic        lheld_q, bheld_q;     // the count has reached H
  logic        oprev_q;              // o3 of the previous ckw

  logic [3:0]  dprev, up_l, up_b;
  logic [3:0]  lsum, bsum;
  logic [10:0] lv, bv, tt;
  logic        b_on;
  logic        l_up, l_dn, b_up, b_dn, l_held, b_held;
  logic        l_end, b_end;         // a push against an end

  assign dprev = {do_i[2:0], oprev_q};
  assign b_on  = (lturn_q != 8'd0);
  assign up_l  = ee_i;
  assign up_b  = ~(ee_i ^ dprev);    // sign(e) * sign(d_k-1) > 0
  // +1 for each sample with d = 1 that says up, -1 for each that says down
  assign lsum  = 4'($countones(de_i & up_l)) * 4'd2 - 4'($countones(de_i));
  assign bsum  = 4'($countones(de_i & up_b)) * 4'd2 - 4'($countones(de_i));
  assign lv    = {{7{lsum_q[3]}}, lsum_q};
  assign bv    = {{7{bsum_q[3]}}, bsum_q};
  assign tt    = {3'b000, vote_i};

  assign l_up   = en_i && (lup_q[10] || lup_q == 11'd0);
  assign l_dn   = en_i && (ldn_q[10] || ldn_q == 11'd0);
  assign b_up   = en_i && (bup_q[10] || bup_q == 11'd0);
  assign b_dn   = en_i && (bdn_q[10] || bdn_q == 11'd0);
  assign l_end  = (l_up && dlev_q == 6'd63) || (l_dn && dlev_q == 6'd0);
  assign b_end  = (b_up && boost_q == 3'd7) || (b_dn && boost_q == 3'd0);
  assign l_held = en_i && lheld_q;
  assign b_held = en_i && b_on && bheld_q;

  always_comb begin
    dlev_d  = dlev_q;
    lup_d   = lup_q;
    ldn_d   = ldn_q;
    ldir_d  = ldir_q;
    lturn_d = 1'b0;
    lpin_d  = lpin_q;
    lhold_d = en_i ? lhold_q + 16'd1 : '0;
    boost_d = boost_q;
    bup_d   = bup_q;
    bdn_d   = bdn_q;
    bdir_d  = bdir_q;
    bturn_d = 1'b0;
    bpin_d  = bpin_q;
    bhold_d = (en_i && b_on) ? bhold_q + 16'd1 : '0;
    quiet_d = (quiet_q != 3'd0) ? quiet_q - 3'd1 : quiet_q;

    if (en_i && quiet_q == 3'd0) begin
      lup_d = lup_q - lv;
      ldn_d = ldn_q + lv;
      bup_d = bup_q - bv;
      bdn_d = bdn_q + bv;
    end

    // dLev
    if (l_up || l_dn) begin
      lup_d   = tt;
      ldn_d   = tt;
      lhold_d = '0;
      quiet_d = Drop;
      ldir_d  = l_up;
      if (l_end) lpin_d = 1'b1;
      else if (l_up) dlev_d = dlev_q + 6'd1;
      else dlev_d = dlev_q - 6'd1;
      lturn_d = l_end || l_up != ldir_q;
    end else if (l_held) begin
      lhold_d = '0;
      lturn_d = 1'b1;
    end

    // boost
    if (b_up || b_dn) begin
      bup_d   = tt;
      bdn_d   = tt;
      bhold_d = '0;
      quiet_d = Drop;
      bdir_d  = b_up;
      if (b_end) bpin_d = 1'b1;
      else if (b_up) boost_d = boost_q + 3'd1;
      else boost_d = boost_q - 3'd1;
      bturn_d = b_end || b_up != bdir_q;
    end else if (b_held) begin
      bhold_d = '0;
      bturn_d = 1'b1;
    end

    if (clear_i) begin
      dlev_d  = '0;
      lup_d   = tt;
      ldn_d   = tt;
      ldir_d  = 1'b1;
      lturn_d = 1'b0;
      lpin_d  = 1'b0;
      lhold_d = '0;
      boost_d = '0;
      bup_d   = tt;
      bdn_d   = tt;
      bdir_d  = 1'b1;
      bturn_d = 1'b0;
      bpin_d  = 1'b0;
      bhold_d = '0;
      quiet_d = '0;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      dlev_q  <= '0;
      lsum_q  <= '0;
      lup_q   <= '0;
      ldn_q   <= '0;
      ldir_q  <= 1'b1;
      lturn_q <= '0;
      lturn_p <= 1'b0;
      lpin_q  <= 1'b0;
      lhold_q <= '0;
      lheld_q <= 1'b0;
      boost_q <= '0;
      bsum_q  <= '0;
      bup_q   <= '0;
      bdn_q   <= '0;
      bdir_q  <= 1'b1;
      bturn_q <= '0;
      bturn_p <= 1'b0;
      bpin_q  <= 1'b0;
      bhold_q <= '0;
      bheld_q <= 1'b0;
      quiet_q <= '0;
      oprev_q <= 1'b0;
    end else begin
      dlev_q  <= dlev_d;
      lsum_q  <= en_i ? lsum : 4'd0;
      lup_q   <= lup_d;
      ldn_q   <= ldn_d;
      ldir_q  <= ldir_d;
      lturn_p <= lturn_d;
      if (clear_i) lturn_q <= '0;
      else if (lturn_p && lturn_q != 8'hFF) lturn_q <= lturn_q + 8'd1;
      lpin_q  <= lpin_d;
      lhold_q <= lhold_d;
      lheld_q <= (hold_i != 16'd0) && (lhold_q >= hold_i) && !(l_up || l_dn || l_held);
      boost_q <= boost_d;
      bsum_q  <= (en_i && b_on) ? bsum : 4'd0;
      bup_q   <= bup_d;
      bdn_q   <= bdn_d;
      bdir_q  <= bdir_d;
      bturn_p <= bturn_d;
      if (clear_i) bturn_q <= '0;
      else if (bturn_p && bturn_q != 8'hFF) bturn_q <= bturn_q + 8'd1;
      bpin_q  <= bpin_d;
      bhold_q <= bhold_d;
      bheld_q <= (hold_i != 16'd0) && (bhold_q >= hold_i) && !(b_up || b_dn || b_held);
      quiet_q <= quiet_d;
      oprev_q <= do_i[3];
    end
  end

  assign boost_o     = boost_q;
  assign dlev_o      = dlev_q;
  assign boost_pin_o = bpin_q;
  assign dlev_pin_o  = lpin_q;
  assign settled_o   = (lturn_q >= turns_i) && (bturn_q >= turns_i);

endmodule
