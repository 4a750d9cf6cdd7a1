`timescale 1ns/1ps
// cal_data bench sequencer: the trim bench's ports (benches/trim_cosim.sv) and its N, with
// settle 7 and one calibration at boost 0 started as soon as the channel has delivered the
// transmitter's first bits, and no offset bisections (doc/notes/review-r5-cal-data.md)

module cal_data_cosim (
  input  logic [4:0]  in_i,   // clk, rst_n, q of slicer E, q of slicer O, ckw
  output logic [26:0] out_o,  // boost, trim_e[4:0], trim_o[4:0], vx_e[7:0], vx_o[7:0]
  output logic [10:0] aux_o   // force_e[1:0], force_o[1:0], show after 1, show after 0, fin,
                              // done_e, done_o, oor_e, oor_o
);

  localparam logic [7:0] NVote    = 8'd1;  // as the trim bench: one decision a step
  localparam logic [3:0] Settle   = 4'd7;  // each code read in the second ckw hold after it
                                           // (the trim bench reads in the first)
  localparam logic [3:0] CalStart = 4'd8;  // ck0 cycles from reset, then the next edge 1.6 ns
                                           // after a ckw rise, as in the trim bench: 14.1 ns, after
                                           // the first bit's 10.9 ns to rx_fe's output
  localparam logic [7:0] VxZero   = 8'd128;  // the trim bench's offset sources at 0 V

  logic clk, rst_n, q_e, q_o, ckw;
  assign {clk, rst_n, q_e, q_o, ckw} = in_i;

  // the RTL under test
  logic       start;
  logic [4:0] trim_e, trim_o;
  logic       done_e, done_o, oor_e, oor_o;

  offset_cal u_cal_e (
    .clk_i(clk), .rst_ni(rst_n), .start_i(start), .nvote_i(NVote), .settle_i(Settle),
    .dec_i({4{q_e}}), .trim_o(trim_e), .busy_o(), .done_o(done_e), .oor_o(oor_e)
  );

  offset_cal u_cal_o (
    .clk_i(clk), .rst_ni(rst_n), .start_i(start), .nvote_i(NVote), .settle_i(Settle),
    .dec_i({4{q_o}}), .trim_o(trim_o), .busy_o(), .done_o(done_o), .oor_o(oor_o)
  );

  // ckw phase of this ck0 edge: 1 at the first edge with ckw high
  logic       ckw_d;
  logic [1:0] ph_q, ph;
  assign ph = (ckw && !ckw_d) ? 2'd1 : ph_q + 2'd1;

  // one start pulse, at the first phase 2 edge CalStart cycles after reset: codes then change
  // 1.4 ns ahead of a ckw rise
  logic [3:0] wait_c;
  logic       started;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      wait_c <= CalStart; start <= 1'b0; started <= 1'b0; ckw_d <= 1'b0; ph_q <= 2'd0;
    end else begin
      ckw_d <= ckw;
      ph_q  <= ph;
      start <= 1'b0;
      if (wait_c != 4'd0) wait_c <= wait_c - 4'd1;
      else if (!started && ph == 2'd2) begin
        start <= 1'b1; started <= 1'b1;
      end
    end
  end

  assign out_o = {1'b0, trim_e, trim_o, VxZero, VxZero};
  assign aux_o = {4'd0, 3'd0, done_e, done_o, oor_e, oor_o};

endmodule
