`timescale 1ns/1ps
// PRBS7 (x^7 + x^6 + 1) checker on W-bit words, bit 0 first received.
// Unlocked it predicts each bit from the last seven received (self-synchronising); it locks after
// 16 clean bits with at least 4 transitions in the last 32 (each bit against the one before),
// never while its 7-bit history is all zeros or all ones, then runs on its own prediction so that
// each wrong bit counts once. It drops lock on a word with W/2 or more errors, or on a stream
// with fewer than 4 transitions in 32 bits.
// Every second bit of PRBS7 is PRBS7 again, so the same checker with W = 8 follows one data
// slicer's bits alone. A word's errors and transitions are counted by nibble as it arrives,
// summed and judged in the next ckw and added to the counts in the one after: valid_i comes at
// most every second ckw (rx_gear's word strobe).

module prbs7_chk #(
  parameter int unsigned W = 16     // 8 or 16
) (
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         clear_i,      // drop lock, empty window and history, zero the counts
  input  logic         valid_i,
  input  logic [W-1:0] word_i,
  output logic         lock_o,
  output logic [31:0]  bits_o,       // checked while locked, saturating
  output logic [31:0]  errs_o
);

  localparam int unsigned MinTrans = 4;
  localparam int unsigned Clean    = 16;
  localparam int unsigned MaxErrs  = W / 2;
  localparam int unsigned Nib      = W / 4;

  logic [6:0]        hist_q;         // last seven bits, hist[0] the earliest
  logic              last_q;         // the last bit received
  logic [7:0][2:0]   tr_q;           // transitions in each nibble of the last 32 bits
  logic [Nib-1:0][2:0] err_q;        // wrong bits in each nibble of the last word
  logic              clean_q;        // none
  logic              judge_q;        // a word to judge
  logic              count_q;        // a word to count
  logic [4:0]        nerr_q;         // its errors
  logic [4:0]        run_q;          // clean bits in a row, up to 16
  logic              seen_q;         // a word judged since clear
  logic              lock_q;
  logic [32:0]       bits_q, errs_q; // the top bit: saturated

  logic [W-1:0] err_rx, err_run, err, tr;
  logic [Nib-1:0][2:0] err_n, tr_n;  // this word's counts by nibble
  logic [W+6:0] rx;
  logic [12:0]  run1;
  logic [18:0]  run2;
  logic [24:0]  run3;
  logic [4:0]   nerr;
  logic [5:0]   ntrans, run_new;
  logic         flat;

  // prediction b[k] = b[k-7] ^ b[k-6], oldest bit first. Unlocked, from the received bits:
  assign rx      = {word_i, hist_q};
  assign err_rx  = word_i ^ rx[W-1:0] ^ rx[W:1];
  // locked, the sequence runs on from its last seven bits, six bits a stage
  assign run1    = {hist_q[5:0] ^ hist_q[6:1], hist_q};
  assign run2    = {run1[11:6] ^ run1[12:7], run1};
  assign run3    = {run2[17:12] ^ run2[18:13], run2};
  assign err_run = word_i ^ run3[W+6:7];
  assign err     = lock_q ? err_run : err_rx;
  assign tr      = word_i ^ {word_i[W-2:0], last_q};
  for (genvar j = 0; j < Nib; j++) begin : g_nib
    assign err_n[j] = 3'(err[4*j]) + 3'(err[4*j+1]) + 3'(err[4*j+2]) + 3'(err[4*j+3]);
    assign tr_n[j]  = 3'(tr[4*j]) + 3'(tr[4*j+1]) + 3'(tr[4*j+2]) + 3'(tr[4*j+3]);
  end

  // the word judged: sums of the registered nibble counts
  if (Nib == 4) begin : g_sum4
    assign nerr = (5'(err_q[0]) + 5'(err_q[1])) + (5'(err_q[2]) + 5'(err_q[3]));
  end else begin : g_sum2
    assign nerr = 5'(err_q[0]) + 5'(err_q[1]);
  end
  assign ntrans  = ((6'(tr_q[0]) + 6'(tr_q[1])) + (6'(tr_q[2]) + 6'(tr_q[3]))) +
                   ((6'(tr_q[4]) + 6'(tr_q[5])) + (6'(tr_q[6]) + 6'(tr_q[7])));
  assign flat    = (hist_q == 7'h00) || (hist_q == 7'h7F);
  assign run_new = clean_q ? ({1'b0, run_q} + 6'(W)) : 6'd0;

  always_ff @(posedge clk_i) begin
    if (!rst_ni || clear_i) begin
      hist_q  <= '0;
      last_q  <= 1'b0;
      tr_q    <= '0;
      err_q   <= '0;
      clean_q <= 1'b0;
      judge_q <= 1'b0;
      count_q <= 1'b0;
      nerr_q  <= '0;
      run_q   <= '0;
      seen_q  <= 1'b0;
      lock_q  <= 1'b0;
      bits_q  <= '0;
      errs_q  <= '0;
    end else begin
      judge_q <= valid_i;
      if (valid_i) begin
        hist_q  <= lock_q ? run3[W+6:W] : rx[W+6:W];
        last_q  <= word_i[W-1];
        clean_q <= (err == '0);
        err_q   <= err_n;
        tr_q    <= {tr_n, tr_q[7:Nib]};
      end
      count_q <= judge_q && lock_q;
      if (judge_q) begin
        nerr_q <= nerr;
        seen_q <= 1'b1;
        run_q  <= !seen_q ? 5'd0 : (run_new >= 6'(Clean)) ? 5'(Clean) : run_new[4:0];
        if (lock_q) lock_q <= (ntrans >= 6'(MinTrans)) && (nerr < 5'(MaxErrs));
        else lock_q <= seen_q && (run_new >= 6'(Clean)) && (ntrans >= 6'(MinTrans)) && !flat;
      end
      if (count_q) begin
        if (!bits_q[32]) bits_q <= bits_q + 33'(W);
        if (!errs_q[32]) errs_q <= errs_q + 33'(nerr_q);
      end
    end
  end

  assign lock_o = lock_q;
  assign bits_o = bits_q[32] ? '1 : bits_q[31:0];
  assign errs_o = errs_q[32] ? '1 : errs_q[31:0];

endmodule
