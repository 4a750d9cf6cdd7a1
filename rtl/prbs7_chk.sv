`timescale 1ns/1ps
// PRBS7 (x^7 + x^6 + 1) checker on W-bit words, bit 0 first received.
// Unlocked it predicts each bit from the last seven received (self-synchronising); it locks after
// 16 clean bits with at least 4 transitions in the last 32, then runs on its own prediction so
// that each wrong bit counts once. It drops lock on a word with W/2 or more errors, or on a stream
// with fewer than 4 transitions in 32 bits. Every second bit of PRBS7 is PRBS7 again, so the same
// checker with W = 8 follows one data slicer's bits alone.

module prbs7_chk #(
  parameter int unsigned W = 16     // up to 18
) (
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         clear_i,      // drop lock, zero the counts
  input  logic         valid_i,
  input  logic [W-1:0] word_i,
  output logic         lock_o,
  output logic [31:0]  bits_o,       // checked while locked, saturating
  output logic [31:0]  errs_o
);

  localparam int unsigned MinTrans = 4;
  localparam int unsigned Clean    = 16;
  localparam int unsigned MaxErrs  = W / 2;

  logic [6:0]   hist_q, hist_d;      // last seven bits, hist[0] the earliest
  logic [31:0]  win_q, win_d;        // last 32 bits received, the latest on top
  logic [4:0]   run_q, run_d;        // clean bits in a row, up to 16
  logic         seen_q, seen_d;      // a word received since clear
  logic         lock_q, lock_d;
  logic [31:0]  bits_q, bits_d;
  // the error count as {high part + carry, low part}: this word's errors add to the low four bits
  // alone, and their carry goes into the high part on the next word, while the output adds it
  logic [3:0]   elo_q, elo_d;
  logic [27:0]  ehi_q, ehi_d;
  logic         ecy_q, ecy_d;      // a carry out of the low part not yet in ehi_q
  logic [31:0]  errs;

  logic [W-1:0] err_rx, err_run;
  logic [W+6:0] rx;
  logic [12:0]  run1;
  logic [18:0]  run2;
  logic [24:0]  run3;
  logic [6:0]   hist_new;
  logic [31:0]  win_new;
  logic [5:0]   nerr_run;
  logic         clean;
  logic [5:0]   nra, nrb;          // errors in each half of the word, locked
  logic [4:0]   ecs, ecc, esum;
  logic [5:0]   ntrans_new, ntrans_old;
  logic [27:0]  ehi1, ehi_now;     // high part plus one, and with the carry in
  logic         esat, bsat;
  logic [5:0]   run_new;
  logic [4:0]   run_sat;
  logic         live;

  // prediction b[k] = b[k-7] ^ b[k-6], oldest bit first. Unlocked, from the received bits:
  assign rx      = {word_i, hist_q};
  assign err_rx  = word_i ^ rx[W-1:0] ^ rx[W:1];
  // locked, the sequence runs on from its last seven bits, six bits a stage
  assign run1    = {hist_q[5:0] ^ hist_q[6:1], hist_q};
  assign run2    = {run1[11:6] ^ run1[12:7], run1};
  assign run3    = {run2[17:12] ^ run2[18:13], run2};
  assign err_run = word_i ^ run3[W+6:7];

  assign hist_new = lock_q ? run3[W+6:W] : rx[W+6:W];
  assign win_new  = {word_i, win_q[31:W]};

  // errors are counted only while locked: from the running prediction, not through the mux
  assign nra      = 6'($countones(err_run[7:0]));
  assign nrb      = 6'($countones(err_run >> 8));
  assign nerr_run = nra + nrb;
  assign clean    = lock_q ? (err_run == '0) : (err_rx == '0);   // no error: no count needed
  // transitions in the window: the kept bits' own from the registered window; the word's own
  // (and the one at its edge) need only reach what the kept bits leave short of four
  assign ntrans_old = 6'($countones(win_q[31:W+1] ^ win_q[30:W]));
  assign ntrans_new = 6'($countones(win_new[31:32-W] ^ win_new[30:31-W]));

  // low part + both halves' counts: one carry-save step, then a five-bit add
  assign ecs  = 5'({1'b0, elo_q} ^ nra ^ nrb);
  assign ecc  = 5'({(elo_q & 4'(nra)) | (elo_q & 4'(nrb)) | (4'(nra) & 4'(nrb)), 1'b0});
  assign esum = ecs + ecc;          // <= 15 + 2 x 8: one carry at most
  assign ehi1[0] = !ehi_q[0];
  for (genvar i = 1; i < 28; i++) begin : g_inc
    assign ehi1[i] = ehi_q[i] ^ (&ehi_q[i-1:0]);
  end
  assign ehi_now = ecy_q ? ehi1 : ehi_q;
  assign errs    = {ehi_now, elo_q};
  assign esat = (errs > 32'hFFFF_FFFF - 32'(W));
  assign bsat = (bits_q > 32'hFFFF_FFFF - 32'(W));

  assign live    = (ntrans_old >= 6'(MinTrans)) || (ntrans_new >= 6'(MinTrans) - ntrans_old);
  assign run_new = clean ? ({1'b0, run_q} + 6'(W)) : 6'd0;
  assign run_sat = (run_new >= 6'(Clean)) ? 5'(Clean) : run_new[4:0];

  always_comb begin
    hist_d = hist_q;
    win_d  = win_q;
    run_d  = run_q;
    seen_d = seen_q;
    lock_d = lock_q;
    bits_d = bits_q;
    elo_d  = elo_q;
    ehi_d  = ehi_q;
    ecy_d  = ecy_q;
    if (clear_i) begin
      run_d  = '0;
      seen_d = 1'b0;
      lock_d = 1'b0;
      bits_d = '0;
      elo_d  = '0;
      ehi_d  = '0;
      ecy_d  = 1'b0;
    end else if (valid_i) begin
      hist_d = hist_new;
      win_d  = win_new;
      seen_d = 1'b1;
      run_d  = seen_q ? run_sat : 5'd0;
      if (lock_q) begin
        bits_d = bsat ? 32'hFFFF_FFFF : bits_q + 32'(W);
        ehi_d  = esat ? '1 : ehi_now;
        {ecy_d, elo_d} = esat ? 5'h0F : esum;
        if (!live || nerr_run >= 6'(MaxErrs)) lock_d = 1'b0;
      end else begin
        lock_d = seen_q && (run_new >= 6'(Clean)) && live;
      end
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      hist_q <= '0;
      win_q  <= '0;
      run_q  <= '0;
      seen_q <= 1'b0;
      lock_q <= 1'b0;
      bits_q <= '0;
      elo_q  <= '0;
      ehi_q  <= '0;
      ecy_q  <= 1'b0;
    end else begin
      hist_q <= hist_d;
      win_q  <= win_d;
      run_q  <= run_d;
      seen_q <= seen_d;
      lock_q <= lock_d;
      bits_q <= bits_d;
      elo_q  <= elo_d;
      ehi_q  <= ehi_d;
      ecy_q  <= ecy_d;
    end
  end

  assign lock_o = lock_q;
  assign bits_o = bits_q;
  assign errs_o = errs;

endmodule
