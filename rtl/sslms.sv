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
  input  logic        clk_i, rst_ni,
  input  logic        clear_i,            // codes back to 0, flags and turns cleared
  input  logic        en_i,
  input  logic [3:0]  de_i, do_i, ee_i,
  input  logic [7:0]  vote_i,             // T, at least 1
  input  logic [7:0]  turns_i,            // R
  input  logic [15:0] hold_i,             // H, 0 = no turn on a hold
  output logic [2:0]  boost_o,
  output logic [5:0]  dlev_o,
  output logic        boost_pin_o, dlev_pin_o, settled_o
);

  // ckw after a code step whose votes are dropped: the input flops and the vote register (2),
  // the word the demultiplexers load on the step's own ckw falling, sliced before the step (1),
  // and the next, whose first bits meet the CTLE still settling (1; 2 ns to 0.1 mV)
  localparam logic [2:0] Drop = 3'd4;

  localparam int unsigned Lev = 0;   // the loops: dLev, then boost
  localparam int unsigned Bst = 1;

  logic [2:0]        quiet_q;        // ckw of votes still to drop
  logic              oprev_q;        // o3 of the previous ckw
  logic [3:0]        dprev;
  logic [1:0][3:0]   up;             // each sample's vote says up
  logic [1:0]        on;             // the loop counts votes
  logic [1:0]        step;
  logic [1:0][5:0]   code_q;
  logic [1:0][7:0]   turn_q;         // turns, each counted in the ckw after it
  logic [1:0]        pin_q;
  logic [10:0]       tt;

  assign dprev   = {do_i[2:0], oprev_q};
  assign up[Lev] = ee_i;
  assign up[Bst] = ~(ee_i ^ dprev);  // sign(e) * sign(d_k-1) > 0
  assign on[Lev] = en_i;
  assign on[Bst] = en_i && (turn_q[Lev] != 8'd0);
  assign tt      = {3'b000, vote_i};

  for (genvar k = 0; k < 2; k++) begin : g_loop
    localparam logic [5:0] Top = (k == Lev) ? 6'd63 : 6'd7;
    logic [3:0]  sum, sum_q;         // this ckw's votes, -4 .. 4
    logic [10:0] v;
    logic [10:0] up_q, dn_q;         // net votes still wanted for a step up, and down
    logic        dir_q;              // last step up
    logic        turn_p;             // a turn to count
    logic [15:0] hold_q;             // ckw since the last step or turn
    logic        held_q;             // the count has reached H
    logic        go_up, go_dn, at_end, held;

    // +1 for each sample with d = 1 that says up, -1 for each that says down
    assign sum    = 4'($countones(de_i & up[k])) * 4'd2 - 4'($countones(de_i));
    assign v      = {{7{sum_q[3]}}, sum_q};
    assign go_up  = en_i && (up_q[10] || up_q == 11'd0);
    assign go_dn  = en_i && (dn_q[10] || dn_q == 11'd0);
    assign at_end = (go_up && code_q[k] == Top) || (go_dn && code_q[k] == 6'd0);
    assign held   = on[k] && held_q;
    assign step[k] = go_up || go_dn;

    always_ff @(posedge clk_i) begin
      if (!rst_ni || clear_i) begin
        sum_q     <= '0;
        up_q      <= tt;
        dn_q      <= tt;
        code_q[k] <= '0;
        dir_q     <= 1'b1;
        pin_q[k]  <= 1'b0;
        turn_p    <= 1'b0;
        turn_q[k] <= '0;
        hold_q    <= '0;
        held_q    <= 1'b0;
      end else begin
        sum_q  <= on[k] ? sum : 4'd0;
        turn_p <= (step[k] && (at_end || go_up != dir_q)) || (!step[k] && held);
        if (turn_p && turn_q[k] != 8'hFF) turn_q[k] <= turn_q[k] + 8'd1;
        hold_q <= (!on[k] || step[k] || held) ? '0 : hold_q + 16'd1;
        held_q <= (hold_i != 16'd0) && (hold_q >= hold_i) && !(step[k] || held);
        if (step[k]) begin
          up_q  <= tt;
          dn_q  <= tt;
          dir_q <= go_up;
          if (at_end) pin_q[k] <= 1'b1;
          else if (go_up) code_q[k] <= code_q[k] + 6'd1;
          else code_q[k] <= code_q[k] - 6'd1;
        end else if (en_i && quiet_q == 3'd0) begin
          up_q <= up_q - v;
          dn_q <= dn_q + v;
        end
      end
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni || clear_i) begin
      quiet_q <= '0;
    end else begin
      quiet_q <= (step != 2'b00) ? Drop : (quiet_q != 3'd0) ? quiet_q - 3'd1 : quiet_q;
    end
    oprev_q <= rst_ni && do_i[3];
  end

  assign boost_o     = code_q[Bst][2:0];
  assign dlev_o      = code_q[Lev];
  assign boost_pin_o = pin_q[Bst];
  assign dlev_pin_o  = pin_q[Lev];
  assign settled_o   = (turn_q[Lev] >= turns_i) && (turn_q[Bst] >= turns_i);

endmodule
