`timescale 1ns/1ps
// Sign-sign LMS of the error-slicer level and the CTLE boost code, on even samples with d_k = 1
// (the error slicer compares with +dLev only): e_k = +1 when the sample lies above dLev.
//   dlev  += sign(e_k)
//   boost += sign(e_k) * sign(d_k-1), d_k-1 the odd bit before
// Each ckw's votes are summed into a register. Each code keeps two counts, the net votes still
// wanted for a step up and for a step down, both T after a step; a code steps when one of its
// registered counts reaches 0. After a step or a load of either code the votes of the next Drop
// ckw are dropped. A step that reverses the last one, a push against an end, or H ckw without a
// step (the votes balance) is a turn. A code pushed against an end is flagged. Boost votes start
// after dLev's first turn.
// The end: once boost has R turns, each code of its last pair (the code before its last step,
// then its code now) is loaded and, after dLev's next turn there, its net votes are summed over
// W counted ckw; boost keeps the code with the smaller |net|, a tie going to the code whose net is
// above zero. Where the kept code's net points to a code not yet measured, that code is measured
// next and kept if its |net| is smaller, until the net points back. dLev then adapts alone at
// that boost for R turns and ends by the same measurement (a tie to the code with more than half
// the ones above it).

module sslms (
  input  logic        clk_i, rst_ni,
  input  logic        clear_i,            // codes back to 0, flags and turns cleared
  input  logic        en_i,
  input  logic [3:0]  de_i, do_i, ee_i,
  input  logic [7:0]  vote_i,             // T, at least 1
  input  logic [7:0]  turns_i,            // R
  input  logic [15:0] hold_i,             // H, 0 = no turn on a hold
  input  logic [15:0] win_i,              // W, 0 counts as 1
  output logic [2:0]  boost_o,
  output logic [5:0]  dlev_o,
  output logic        boost_pin_o, dlev_pin_o, settled_o
);

  // ckw after a code step or load whose votes are dropped: the input flops and the vote register
  // (2), the word the demultiplexers load on the step's own ckw falling, sliced before the step
  // (1), and the next, whose first bits meet the CTLE still settling (1; 2 ns to 0.1 mV)
  localparam logic [2:0] Drop = 3'd4;

  localparam int unsigned Lev = 0;   // the loops: dLev, then boost
  localparam int unsigned Bst = 1;

  // phases of the training
  localparam logic [2:0] PBoth  = 3'd0;   // both loops
  localparam logic [2:0] PMeasB = 3'd1;   // boost's pair measured, dLev adapting
  localparam logic [2:0] PLev   = 3'd2;   // dLev alone at the kept boost
  localparam logic [2:0] PMeasL = 3'd3;   // dLev's pair measured
  localparam logic [2:0] PDone  = 3'd4;

  logic [2:0]        quiet_q;        // ckw of votes still to drop
  logic              oprev_q;        // o3 of the previous ckw
  logic [3:0]        dprev;
  logic [1:0][3:0]   up;             // each sample's vote says up
  logic [1:0]        on;             // the loop counts votes and steps
  logic [1:0]        step;
  logic [1:0][5:0]   code_q, prev_q; // code, and the code before its last step
  logic [1:0][7:0]   turn_q;         // turns, each counted in the ckw after it
  logic [1:0]        turn_p;         // a turn to count
  logic [1:0][3:0]   sum, sum_q;     // each loop's votes of this ckw, and counted of the last
  logic [1:0]        pin_q;
  logic [10:0]       tt;

  logic [2:0]        ph_q;
  logic              meas, mloop;    // a pair is measured; which loop's
  logic [5:0]        pa_q, pb_q;     // the pair: the code before the last step, the code then
  logic              sel_q;          // measuring the pair's second code
  logic [3:0]        msum_q;         // the measured loop's votes of the last ckw
  logic              wait_q;         // for dLev's next turn at the loaded boost
  logic [15:0]       cnt_q;          // counted ckw
  logic [19:0]       net_q, neta_q;  // net votes of the code measured, of the pair's other code
  logic [19:0]       vsum, mag_a, mag_b;
  logic              counted, last;
  // the decision, one ckw a stage: compare (cmp_q), then load (ld_q)
  logic              cmp_q, ld_q;
  logic              selb, selb_q;  // the pair's second code kept
  logic [5:0]        keep, oth;      // the code kept, and the other
  logic              pos_a, pos_b;   // a net above zero
  logic [19:0]       knet;           // the kept code's net
  logic [5:0]        nb, top;        // the kept code's neighbour its net points to
  logic              go_on;          // that neighbour is measured next
  logic              start_b, start_l; // a pair's measurement starts
  logic [1:0]        load;           // a code loaded by the end rule
  logic [5:0]        ldval;

  assign dprev   = {do_i[2:0], oprev_q};
  assign up[Lev] = ee_i;
  assign up[Bst] = ~(ee_i ^ dprev);  // sign(e) * sign(d_k-1) > 0
  assign on[Lev] = en_i && (ph_q == PBoth || ph_q == PMeasB || ph_q == PLev);
  assign on[Bst] = en_i && (ph_q == PBoth) && (turn_q[Lev] != 8'd0);
  assign tt      = {3'b000, vote_i};

  for (genvar k = 0; k < 2; k++) begin : g_loop
    localparam logic [5:0] Top = (k == Lev) ? 6'd63 : 6'd7;
    logic [10:0] v;
    logic [10:0] up_q, dn_q;         // net votes still wanted for a step up, and down
    logic        dir_q;              // last step up
    logic [15:0] hold_q;             // ckw since the last step or turn
    logic        held_q;             // the count has reached H
    logic        go_up, go_dn, at_end, held;

    // +1 for each sample with d = 1 that says up, -1 for each that says down
    assign sum[k] = 4'($countones(de_i & up[k])) * 4'd2 - 4'($countones(de_i));
    assign v      = {{7{sum_q[k][3]}}, sum_q[k]};
    assign go_up  = on[k] && (up_q[10] || up_q == 11'd0);
    assign go_dn  = on[k] && (dn_q[10] || dn_q == 11'd0);
    assign at_end = (go_up && code_q[k] == Top) || (go_dn && code_q[k] == 6'd0);
    assign held   = on[k] && held_q;
    assign step[k] = go_up || go_dn;

    always_ff @(posedge clk_i) begin
      if (!rst_ni || clear_i) begin
        sum_q[k]  <= '0;
        up_q      <= tt;
        dn_q      <= tt;
        code_q[k] <= '0;
        prev_q[k] <= '0;
        dir_q     <= 1'b1;
        pin_q[k]  <= 1'b0;
        turn_p[k] <= 1'b0;
        turn_q[k] <= '0;
        hold_q    <= '0;
        held_q    <= 1'b0;
      end else begin
        sum_q[k]  <= on[k] ? sum[k] : 4'd0;
        turn_p[k] <= (step[k] && (at_end || go_up != dir_q)) || (!step[k] && held);
        if (k == Lev && ph_q == PMeasB && ld_q && !go_on) turn_q[k] <= '0;   // dLev's turns anew
        else if (turn_p[k] && turn_q[k] != 8'hFF) turn_q[k] <= turn_q[k] + 8'd1;
        hold_q <= (!on[k] || step[k] || held) ? '0 : hold_q + 16'd1;
        held_q <= (hold_i != 16'd0) && (hold_q >= hold_i) && !(step[k] || held);
        if (load[k]) begin
          up_q      <= tt;
          dn_q      <= tt;
          code_q[k] <= ldval;
        end else if (step[k]) begin
          up_q  <= tt;
          dn_q  <= tt;
          dir_q <= go_up;
          if (at_end) pin_q[k] <= 1'b1;
          else begin
            prev_q[k] <= code_q[k];
            if (go_up) code_q[k] <= code_q[k] + 6'd1;
            else code_q[k] <= code_q[k] - 6'd1;
          end
        end else if (on[k] && quiet_q == 3'd0) begin
          up_q <= up_q - v;
          dn_q <= dn_q + v;
        end
      end
    end
  end

  // the end rule
  assign meas    = (ph_q == PMeasB) || (ph_q == PMeasL);
  assign mloop   = (ph_q == PMeasL) ? 1'b0 : 1'b1;
  assign vsum    = {{16{msum_q[3]}}, msum_q};
  assign counted = en_i && meas && !wait_q && !cmp_q && !ld_q && (quiet_q == 3'd0);
  assign last    = counted && (cnt_q + 16'd1 >= win_i);
  // compare: the smaller |net|, a tie to the code whose net is above zero, else the code then
  assign mag_a   = neta_q[19] ? -neta_q : neta_q;
  assign mag_b   = net_q[19] ? -net_q : net_q;
  assign pos_a   = !neta_q[19] && (neta_q != 20'd0);
  assign pos_b   = !net_q[19] && (net_q != 20'd0);
  assign selb    = (mag_b < mag_a) || (!(mag_a < mag_b) && (pos_b || !pos_a));
  // load: the neighbour the kept code's net points to, when not yet measured, else the kept code
  assign keep    = selb_q ? pb_q : pa_q;
  assign oth     = selb_q ? pa_q : pb_q;
  assign knet    = selb_q ? net_q : neta_q;
  assign top     = (mloop == 1'b1) ? 6'd7 : 6'd63;
  assign nb      = knet[19] ? keep - 6'd1 : keep + 6'd1;
  assign go_on   = ld_q && (knet != 20'd0) && (knet[19] ? keep != 6'd0 : keep != top) && (nb != oth);

  // loads: the pair's first code on entry, its second after the first's window, then the
  // neighbours or the kept code
  assign start_b = en_i && (ph_q == PBoth) && (turn_q[Bst] >= turns_i);
  assign start_l = en_i && (ph_q == PLev) && (turn_q[Lev] >= turns_i);
  assign load[Bst] = start_b || ((cmp_q && !sel_q) || ld_q) && mloop == 1'b1;
  assign load[Lev] = start_l || ((cmp_q && !sel_q) || ld_q) && mloop == 1'b0;
  assign ldval     = start_b ? prev_q[Bst] : start_l ? prev_q[Lev] : !ld_q ? pb_q : go_on ? nb : keep;

  always_ff @(posedge clk_i) begin
    if (!rst_ni || clear_i) begin
      ph_q    <= PBoth;
      pa_q    <= '0;
      pb_q    <= '0;
      sel_q   <= 1'b0;
      msum_q  <= '0;
      wait_q  <= 1'b0;
      cnt_q   <= '0;
      net_q   <= '0;
      neta_q  <= '0;
      cmp_q   <= 1'b0;
      ld_q    <= 1'b0;
      selb_q  <= 1'b0;
      quiet_q <= '0;
    end else begin
      quiet_q <= (step != 2'b00 || load != 2'b00) ? Drop : (quiet_q != 3'd0) ? quiet_q - 3'd1 : quiet_q;
      msum_q  <= en_i ? sum[mloop] : 4'd0;
      cmp_q   <= last;
      ld_q    <= cmp_q && sel_q;
      if (start_b || start_l) begin              // the pair, its first code loaded
        pa_q   <= ldval;
        pb_q   <= start_l ? code_q[Lev] : code_q[Bst];
        ph_q   <= start_b ? PMeasB : PMeasL;
        sel_q  <= 1'b0;
        wait_q <= start_b;
        cnt_q  <= '0;
        net_q  <= '0;
      end else if (meas) begin
        if (wait_q && turn_p[Lev]) wait_q <= 1'b0;
        if (counted) begin
          cnt_q <= last ? '0 : cnt_q + 16'd1;
          net_q <= net_q + vsum;
        end
        if (cmp_q && !sel_q) begin               // the pair's second code next
          sel_q  <= 1'b1;
          neta_q <= net_q;
          net_q  <= '0;
          wait_q <= (ph_q == PMeasB);
        end else if (cmp_q) begin
          selb_q <= selb;
        end
        if (ld_q && go_on) begin                 // the neighbour next, against the kept code
          pa_q   <= keep;
          neta_q <= knet;
          pb_q   <= nb;
          net_q  <= '0;
          wait_q <= (ph_q == PMeasB);
        end else if (ld_q) begin                 // the kept code frozen
          sel_q <= 1'b0;
          ph_q  <= (ph_q == PMeasB) ? PLev : PDone;
        end
      end
    end
    oprev_q <= rst_ni && do_i[3];
  end

  assign boost_o     = code_q[Bst][2:0];
  assign dlev_o      = code_q[Lev];
  assign boost_pin_o = pin_q[Bst];
  assign dlev_pin_o  = pin_q[Lev];
  assign settled_o   = (ph_q == PDone);

endmodule
