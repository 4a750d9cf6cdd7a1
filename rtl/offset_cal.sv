`timescale 1ns/1ps
// Offset calibration of one data slicer, CTLE input muted: 5-bit SAR from code 16.
// A decision of 1 means the threshold lies below the muted input: keep the bit (threshold up).

module offset_cal (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic [7:0] nvote_i,
  input  logic [3:0] settle_i,
  input  logic [3:0] dec_i,
  output logic [4:0] trim_o,
  output logic       busy_o,
  output logic       done_o,
  output logic       oor_o
);

  localparam logic [4:0] CodeMid = 5'd16;

  logic [4:0] code_q, code_d;
  logic [2:0] bit_q, bit_d;      // bit under test; 0 then the final step
  logic       last_q, last_d;    // final step at the end code
  logic       busy_q, busy_d;
  logic       done_q, done_d;
  logic       oor_q, oor_d;
  logic [3:0] wait_q, wait_d;    // settle count-down
  logic [8:0] cnt_q, cnt_d;      // decisions taken
  logic [8:0] ones_q, ones_d;    // ones among them

  logic [8:0] nvote;
  logic [8:0] left;
  logic [2:0] take;
  logic [3:0] mask, dm;
  logic [2:0] ones_now;
  logic [8:0] cnt_new, ones_new;
  logic       step_end, maj;

  // N = 0 taken as 1
  assign nvote = (nvote_i == 8'd0) ? 9'd1 : {1'b0, nvote_i};
  assign left  = nvote - cnt_q;

  assign take = (left >= 9'd4) ? 3'd4 : left[2:0];
  assign mask = (take == 3'd4) ? 4'b1111 :
                (take == 3'd3) ? 4'b0111 :
                (take == 3'd2) ? 4'b0011 :
                (take == 3'd1) ? 4'b0001 : 4'b0000;
  assign dm   = dec_i & mask;
  assign ones_now = {2'b00, dm[0]} + {2'b00, dm[1]} + {2'b00, dm[2]} + {2'b00, dm[3]};
  assign cnt_new  = cnt_q + {6'd0, take};
  assign ones_new = ones_q + {6'd0, ones_now};

  assign step_end = busy_q && (wait_q == 4'd0) && (cnt_new >= nvote);
  assign maj      = ({ones_new, 1'b0} > {1'b0, cnt_new});  // 2*ones > N

  always_comb begin
    code_d = code_q;
    bit_d  = bit_q;
    last_d = last_q;
    busy_d = busy_q;
    done_d = done_q;
    oor_d  = oor_q;
    wait_d = wait_q;
    cnt_d  = cnt_q;
    ones_d = ones_q;

    if (start_i) begin
      code_d = CodeMid;
      bit_d  = 3'd4;
      last_d = 1'b0;
      busy_d = 1'b1;
      done_d = 1'b0;
      oor_d  = 1'b0;
      wait_d = settle_i;
      cnt_d  = '0;
      ones_d = '0;
    end else if (busy_q) begin
      if (wait_q != 4'd0) begin
        wait_d = wait_q - 4'd1;
      end else if (!step_end) begin
        cnt_d  = cnt_new;
        ones_d = ones_new;
      end else begin
        cnt_d  = '0;
        ones_d = '0;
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
      cnt_q  <= '0;
      ones_q <= '0;
    end else begin
      code_q <= code_d;
      bit_q  <= bit_d;
      last_q <= last_d;
      busy_q <= busy_d;
      done_q <= done_d;
      oor_q  <= oor_d;
      wait_q <= wait_d;
      cnt_q  <= cnt_d;
      ones_q <= ones_d;
    end
  end

  assign trim_o = code_q;
  assign busy_o = busy_q;
  assign done_o = done_q;
  assign oor_o  = oor_q;

endmodule
