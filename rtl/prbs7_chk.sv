`timescale 1ns/1ps
// PRBS7 (x^7 + x^6 + 1) checker on 16-bit words, bit 0 first received.
// Unlocked it predicts each bit from the last seven received (self-synchronising); it locks on a
// clean word with at least 4 transitions in the last 32 bits, then runs on its own prediction so
// that each wrong bit counts once. It drops lock on a word with 8 or more errors or on a stream
// with fewer than 4 transitions in 32 bits.

module prbs7_chk (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,       // drop lock, zero the counts
  input  logic        valid_i,
  input  logic [15:0] word_i,
  output logic        lock_o,
  output logic [31:0] bits_o,        // checked while locked, saturating
  output logic [31:0] errs_o
);

  localparam int unsigned MinTrans = 4;
  localparam int unsigned MaxErrs  = 8;

  logic [6:0]  hist_q, hist_d;       // hist[6] the latest bit
  logic [15:0] prev_q, prev_d;       // previous word
  logic        seen_q, seen_d;       // a word received since clear
  logic        lock_q, lock_d;
  logic [31:0] bits_q, bits_d;
  logic [31:0] errs_q, errs_d;

  logic [15:0] err;
  logic [22:0] strm;
  logic [15:0] pred;
  logic [6:0]  hist_new;
  logic [4:0]  nerr;
  logic [31:0] win;
  logic [5:0]  ntrans;
  logic        live;

  // the stream, oldest bit first: seven of history, then the word (received, or predicted
  // once locked); prediction b[k] = b[k-7] ^ b[k-6]
  assign strm[6:0] = hist_q;
  for (genvar i = 0; i < 16; i++) begin : g_bit
    assign pred[i]     = strm[i] ^ strm[i+1];
    assign strm[i+7]   = lock_q ? pred[i] : word_i[i];
    assign err[i]      = word_i[i] ^ pred[i];
  end

  assign hist_new = strm[22:16];
  assign win = {word_i, prev_q};

  always_comb begin
    nerr = '0;
    for (int i = 0; i < 16; i++) nerr = nerr + {4'd0, err[i]};
    ntrans = '0;
    for (int i = 0; i < 31; i++) ntrans = ntrans + {5'd0, win[i] ^ win[i+1]};
  end

  assign live = (ntrans >= 6'(MinTrans));

  always_comb begin
    hist_d = hist_q;
    prev_d = prev_q;
    seen_d = seen_q;
    lock_d = lock_q;
    bits_d = bits_q;
    errs_d = errs_q;
    if (clear_i) begin
      seen_d = 1'b0;
      lock_d = 1'b0;
      bits_d = '0;
      errs_d = '0;
    end else if (valid_i) begin
      hist_d = hist_new;
      prev_d = word_i;
      seen_d = 1'b1;
      if (lock_q) begin
        bits_d = (bits_q > 32'hFFFF_FFEF) ? 32'hFFFF_FFFF : bits_q + 32'd16;
        errs_d = (errs_q > 32'hFFFF_FFFF - 32'd16) ? 32'hFFFF_FFFF : errs_q + {27'd0, nerr};
        if (!live || nerr >= 5'(MaxErrs)) lock_d = 1'b0;
      end else begin
        lock_d = seen_q && (nerr == 5'd0) && live;
      end
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      hist_q <= '0;
      prev_q <= '0;
      seen_q <= 1'b0;
      lock_q <= 1'b0;
      bits_q <= '0;
      errs_q <= '0;
    end else begin
      hist_q <= hist_d;
      prev_q <= prev_d;
      seen_q <= seen_d;
      lock_q <= lock_d;
      bits_q <= bits_d;
      errs_q <= errs_d;
    end
  end

  assign lock_o = lock_q;
  assign bits_o = bits_q;
  assign errs_o = errs_q;

endmodule
