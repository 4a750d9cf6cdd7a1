`timescale 1ns/1ps
// Input flops and the 8 -> 16 bit gearbox. Each ckw brings e_j o_j ... e_j+3 o_j+3, even bit
// first; two ckw make one word, bit 0 the first received, with the error slicer's bits beside it.

module rx_gear (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [3:0]  de_i,
  input  logic [3:0]  do_i,
  input  logic [3:0]  ee_i,
  output logic [3:0]  de_o,          // sampled nibbles, for the loops
  output logic [3:0]  do_o,
  output logic [3:0]  ee_o,
  output logic [15:0] word_o,
  output logic [7:0]  err_word_o,
  output logic        word_valid_o
);

  logic [3:0]  de_q, do_q, ee_q;
  logic        live_q;               // sampled nibbles valid
  logic        half_q;               // first half of a word held
  logic [7:0]  first_q, first_d;
  logic [3:0]  ferr_q, ferr_d;
  logic [15:0] word_q, word_d;
  logic [7:0]  err_q, err_d;
  logic        valid_d, valid_q;
  logic [7:0]  pairs;

  // e0 o0 e1 o1 e2 o2 e3 o3
  assign pairs = {do_q[3], de_q[3], do_q[2], de_q[2], do_q[1], de_q[1], do_q[0], de_q[0]};

  always_comb begin
    first_d = first_q;
    ferr_d  = ferr_q;
    word_d  = word_q;
    err_d   = err_q;
    valid_d = 1'b0;
    if (!live_q) begin
      // nothing sampled yet
    end else if (!half_q) begin
      first_d = pairs;
      ferr_d  = ee_q;
    end else begin
      word_d  = {pairs, first_q};
      err_d   = {ee_q, ferr_q};
      valid_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      de_q    <= '0;
      do_q    <= '0;
      ee_q    <= '0;
      live_q  <= 1'b0;
      half_q  <= 1'b0;
      first_q <= '0;
      ferr_q  <= '0;
      word_q  <= '0;
      err_q   <= '0;
      valid_q <= 1'b0;
    end else begin
      de_q    <= de_i;
      do_q    <= do_i;
      ee_q    <= ee_i;
      live_q  <= 1'b1;
      half_q  <= half_q ^ live_q;
      first_q <= first_d;
      ferr_q  <= ferr_d;
      word_q  <= word_d;
      err_q   <= err_d;
      valid_q <= valid_d;
    end
  end

  assign de_o         = de_q;
  assign do_o         = do_q;
  assign ee_o         = ee_q;
  assign word_o       = word_q;
  assign err_word_o   = err_q;
  assign word_valid_o = valid_q;

endmodule
