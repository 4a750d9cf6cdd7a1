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
  logic [2:0] ones_now;          // ones among the last decisions, fewer than four left
  logic [8:0] cnt_new, ones_new;
  logic       ge4;
  logic [4:0] maj4, majn;        // 2 (ones + k) > cnt + 4 and > N, k = 0 .. 4
  logic [9:0] dn;               // N - cnt
  logic [2:0] p1, p2, p3, p4;    // ones among the first 1 .. 4 decisions
  logic       step_end, maj;

  // N = 0 taken as 1
  assign nvote = {1'b0, nvote_i[7:1], nvote_i[0] || (nvote_i == 8'd0)};
  // N - cnt by carry-save and Kogge-Stone carries (a - maps to a ripple carry)
  for (genvar t = 0; t < 1; t++) begin : g_dn
    logic [9:0] x, y, g0, p0, g1, p1, g2, p2, g3, p3, g4;
    assign x  = {1'b0, nvote} ^ ~{1'b0, cnt_q} ^ 10'd1;
    assign y  = {(({1'b0, nvote}) & (~{1'b0, cnt_q}) | ({1'b0, nvote}) & (10'd1) | (~{1'b0, cnt_q}) & (10'd1)) << 1};
    assign g0 = x & y;
    assign p0 = x ^ y;
    assign g1 = g0 | (p0 & (g0 << 1));
    assign p1 = p0 & (p0 << 1);
    assign g2 = g1 | (p1 & (g1 << 2));
    assign p2 = p1 & (p1 << 2);
    assign g3 = g2 | (p2 & (g2 << 4));
    assign p3 = p2 & (p2 << 4);
    assign g4 = g3 | (p3 & (g3 << 8));
    assign dn = p0 ^ {g4[8:0], 1'b0};
  end
  assign left  = dn[8:0];

  // Taken a step at a time the count and its compares would chain; instead: with four or more
  // left, take = 4 and cnt_new = cnt + 4; with fewer, cnt_new = N. The step's end and the
  // majority's compare for each possible count of ones come from the registers alone, and this
  // ckw's decisions only select (ones <= cnt <= 255, so nothing wraps).
  assign ge4      = (left >= 9'd4);
  assign p1       = {2'b00, dec_i[0]};
  assign p2       = p1 + {2'b00, dec_i[1]};
  assign p3       = p2 + {2'b00, dec_i[2]};
  assign p4       = p3 + {2'b00, dec_i[3]};
  assign cnt_new  = ge4 ? cnt_q + 9'd4 : nvote;
  assign ones_new = ones_q + {6'd0, p4};        // loaded only with four or more left
  assign step_end = busy_q && (wait_q == 4'd0) && (!ge4 || ($signed(dn) <= 10'sd4));
  // each compare the sign of one sum of three, as above
  for (genvar k = 0; k < 5; k++) begin : g_maj
    logic [1:0] sgn;
    for (genvar t = 0; t < 2; t++) begin : g_t
      logic [11:0] a;
      assign a = (t == 0) ? {3'd0, cnt_q} : {3'd0, nvote};
      localparam logic [11:0] C = (t == 0) ? 12'(5 - 2 * k) : 12'(1 - 2 * k);
      logic [11:0] x, y, g0, p0, g1, p1, g2, p2, g3, p3, g4;
      assign x  = a ^ ~{2'd0, ones_q, 1'b0} ^ C;
      assign y  = {((a) & (~{2'd0, ones_q, 1'b0}) | (a) & (C) | (~{2'd0, ones_q, 1'b0}) & (C)) << 1};
      assign g0 = x & y;
      assign p0 = x ^ y;
      assign g1 = g0 | (p0 & (g0 << 1));
      assign p1 = p0 & (p0 << 1);
      assign g2 = g1 | (p1 & (g1 << 2));
      assign p2 = p1 & (p1 << 2);
      assign g3 = g2 | (p2 & (g2 << 4));
      assign p3 = p2 & (p2 << 4);
      assign g4 = g3 | (p3 & (g3 << 8));
      assign sgn[t] = p0[11] ^ g4[10];
    end
    assign maj4[k] = sgn[0];   // cnt + 4 - 2 (ones + k) < 0
    assign majn[k] = sgn[1];   // N - 2 (ones + k) < 0
  end
  assign ones_now = (left[1:0] == 2'd3) ? p3 : (left[1:0] == 2'd2) ? p2 : (left[1:0] == 2'd1) ? p1 : 3'd0;
  assign maj      = ge4 ? maj4[p4] : majn[ones_now];  // 2*ones > N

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
