`timescale 1ns/1ps
// Input flops and the 8 -> 16 bit gearbox. Each ckw brings e_j o_j ... e_j+3 o_j+3, even bit
// first; two ckw make one word, bit 0 the first received, with the error slicer's bits beside it.

module rx_gear (
  input  logic        clk_i, rst_ni,
  input  logic [3:0]  de_i, do_i, ee_i,
  output logic [3:0]  de_o, do_o, ee_o,     // sampled nibbles, for the loops
  output logic [15:0] word_o,
  output logic [7:0]  err_word_o,
  output logic        word_valid_o
);

  logic        live_q;               // sampled nibbles valid
  logic        half_q;               // first half of a word held
  logic [7:0]  first_q;
  logic [3:0]  ferr_q;
  logic [7:0]  pairs;

  // e0 o0 e1 o1 e2 o2 e3 o3
  assign pairs = {do_o[3], de_o[3], do_o[2], de_o[2], do_o[1], de_o[1], do_o[0], de_o[0]};

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      de_o         <= '0;
      do_o         <= '0;
      ee_o         <= '0;
      live_q       <= 1'b0;
      half_q       <= 1'b0;
      first_q      <= '0;
      ferr_q       <= '0;
      word_o       <= '0;
      err_word_o   <= '0;
      word_valid_o <= 1'b0;
    end else begin
      de_o         <= de_i;
      do_o         <= do_i;
      ee_o         <= ee_i;
      live_q       <= 1'b1;
      half_q       <= half_q ^ live_q;
      word_valid_o <= live_q && half_q;
      if (live_q && !half_q) begin
        first_q <= pairs;
        ferr_q  <= ee_o;
      end
      if (live_q && half_q) begin
        word_o     <= {pairs, first_q};
        err_word_o <= {ee_o, ferr_q};
      end
    end
  end

endmodule
