`timescale 1ns/1ps
// Offset calibration of one data slicer, CTLE input muted: 5-bit SAR from code 16.
// A decision of 1 means the threshold lies below the muted input: keep the bit (threshold up).
// Each step takes N decisions, four a ckw; the last ckw takes what is left.

module offset_cal (
  input  logic       clk_i, rst_ni, start_i,
  input  logic [7:0] nvote_i,        // N, at least 1
  input  logic [3:0] settle_i,
  input  logic [3:0] dec_i,
  output logic [4:0] trim_o,
  output logic       busy_o, done_o, oor_o
);

  localparam logic [4:0] CodeMid = 5'd16;

  logic [4:0] code_q, code_d;
  logic [2:0] bit_q, bit_d;      // bit under test
  logic       last_q, last_d;    // final step at the end code
  logic       busy_q, busy_d;
  logic       done_q, done_d;
  logic       oor_q, oor_d;
  logic [3:0] wait_q, wait_d;    // settle count-down
  logic [7:0] left_q, left_d;    // decisions still to take
  logic [8:0] need_q, need_d;    // N/2 (floor) less the ones so far, two's complement
  logic [3:0] take_q;            // decisions used in this ckw, from left_q
  logic       end_q;             // left_q <= 4: this ckw ends the step

  logic [8:0] ones;
  logic       maj;

  assign ones     = 9'($countones(dec_i & take_q));
  assign maj      = ($signed(need_q) < $signed(ones));  // more ones than N/2

  always_comb begin
    code_d = code_q;
    bit_d  = bit_q;
    last_d = last_q;
    busy_d = busy_q;
    done_d = done_q;
    oor_d  = oor_q;
    wait_d = wait_q;
    left_d = left_q;
    need_d = need_q;

    if (start_i) begin
      code_d = CodeMid;
      bit_d  = 3'd4;
      last_d = 1'b0;
      busy_d = 1'b1;
      done_d = 1'b0;
      oor_d  = 1'b0;
      wait_d = settle_i;
      left_d = nvote_i;
      need_d = {2'b00, nvote_i[7:1]};
    end else if (busy_q) begin
      if (wait_q != 4'd0) begin
        wait_d = wait_q - 4'd1;
      end else if (!end_q) begin
        left_d = left_q - 8'd4;
        need_d = need_q - ones;
      end else begin
        left_d = nvote_i;
        need_d = {2'b00, nvote_i[7:1]};
        wait_d = settle_i;
        if (last_q) begin
          oor_d  = ((code_q == 5'd31) && maj) || ((code_q == 5'd0) && !maj);
          busy_d = 1'b0;
          done_d = 1'b1;
          last_d = 1'b0;
        end else begin
          code_d[bit_q] = maj;
          if (bit_q == 3'd0) begin
            last_d = 1'b1;
          end else begin
            code_d[bit_q - 3'd1] = 1'b1;
            bit_d = bit_q - 3'd1;
          end
        end
      end
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      code_q <= CodeMid;
      bit_q  <= 3'd4;
      last_q <= 1'b0;
      busy_q <= 1'b0;
      done_q <= 1'b0;
      oor_q  <= 1'b0;
      wait_q <= 4'd0;
      left_q <= '0;
      take_q <= '0;
      end_q  <= 1'b1;
      need_q <= '0;
    end else begin
      code_q <= code_d;
      bit_q  <= bit_d;
      last_q <= last_d;
      busy_q <= busy_d;
      done_q <= done_d;
      oor_q  <= oor_d;
      wait_q <= wait_d;
      left_q <= left_d;
      take_q <= (left_d >= 8'd4) ? 4'b1111 : 4'((1 << left_d[1:0]) - 1);
      end_q  <= (left_d <= 8'd4);
      need_q <= need_d;
    end
  end

  assign trim_o = code_q;
  assign busy_o = busy_q;
  assign done_o = done_q;
  assign oor_o  = oor_q;

endmodule
