`timescale 1ns/1ps
// APB-lite registers in the ckw domain. Read data, the address check and the write decision are
// taken in the setup phase; a write lands at the end of the access phase that always follows it;
// no wait states. Unmapped addresses and writes to read-only registers answer with pslverr.
// N and T are stored as at least 1.

module regs (
  input  logic        clk_i, rst_ni,
  input  logic        psel_i, penable_i, pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o, pslverr_o,
  // status in
  input  logic [2:0]  state_i,
  input  logic        fault_i,
  input  logic [1:0]  cause_i,
  input  logic [2:0]  fstate_i,
  input  logic        oor_e_i, oor_o_i, lock_i, sub_lock_e_i, sub_lock_o_i,
  input  logic        boost_pin_i, dlev_pin_i, settled_i,
  // codes driven now
  input  logic        cal_i,
  input  logic [2:0]  boost_i,
  input  logic [4:0]  trim_e_i, trim_o_i,
  input  logic [5:0]  dlev_i,
  input  logic [31:0] bits_i, errs_i,
  // control out
  output logic        start_o, restart_o, ovr_o, ovr_cal_o,
  output logic [2:0]  ovr_boost_o,
  output logic [4:0]  ovr_trim_e_o, ovr_trim_o_o,
  output logic [5:0]  ovr_dlev_o,
  output logic [7:0]  nvote_o,
  output logic [3:0]  settle_o,
  output logic [7:0]  vote_o, turns_o,
  output logic [15:0] hold_o, win_o,
  output logic [19:0] cal_to_o, adapt_to_o, chk_to_o, chk_win_o,
  output logic [15:0] chk_maxerr_o
);

  localparam logic [7:0] ACtrl    = 8'h00;
  localparam logic [7:0] AStatus  = 8'h04;
  localparam logic [7:0] ACodes   = 8'h08;
  localparam logic [7:0] AOvr     = 8'h0C;
  localparam logic [7:0] ACalCfg  = 8'h10;
  localparam logic [7:0] ALmsCfg  = 8'h14;
  localparam logic [7:0] ACalTo   = 8'h18;
  localparam logic [7:0] AAdaptTo = 8'h1C;
  localparam logic [7:0] AChkTo   = 8'h20;
  localparam logic [7:0] AChkWin  = 8'h24;
  localparam logic [7:0] AChkMax  = 8'h28;
  localparam logic [7:0] ABits    = 8'h2C;
  localparam logic [7:0] AErrs    = 8'h30;
  localparam logic [7:0] ALmsWin  = 8'h34;

  // reset values
  localparam logic [31:0] RCtrl    = 32'h0000_0000;   // idle until start
  localparam logic [31:0] ROvr     = 32'h0010_1000;   // trims 16, boost 0, dlev 0, cal 0
  localparam logic [31:0] RCalCfg  = 32'h0000_043F;   // N 63 (odd: memory), settle 4
  localparam logic [31:0] RLmsCfg  = 32'h0200_0820;   // T 32, R 8, H 512
  localparam logic [19:0] RCalTo   = 20'd2048;
  localparam logic [19:0] RAdaptTo = 20'd65536;
  localparam logic [19:0] RChkTo   = 20'd4096;
  localparam logic [19:0] RChkWin  = 20'd2048;
  localparam logic [15:0] RChkMax  = 16'd0;
  localparam logic [15:0] RLmsWin  = 16'd512;

  logic        start_q, restart_q, ovr_q;
  logic [31:0] ovrc_q, calcfg_q, lmscfg_q;
  logic [19:0] calto_q, adaptto_q, chkto_q, chkwin_q;
  logic [15:0] chkmax_q, win_q;
  logic [31:0] rdata_q, rdata;
  logic        err_q, err;
  logic [31:0] rsel;
  logic [3:0]  widx;                // word index
  logic        mapped, ronly;
  logic [7:0]  waddr_q;             // paddr from the setup phase (APB holds it into the access)
  logic        setup, wr, wr_q;
  logic [31:0] status, codes;
  logic [7:0]  low1;                // pwdata[7:0], 0 stored as 1

  always_comb begin
    status        = '0;
    status[2:0]   = state_i;
    status[3]     = fault_i;
    status[5:4]   = cause_i;
    status[6]     = oor_e_i;
    status[7]     = oor_o_i;
    status[8]     = lock_i;
    status[9]     = boost_pin_i;
    status[10]    = dlev_pin_i;
    status[11]    = settled_i;
    status[14:12] = fstate_i;
    status[16]    = sub_lock_e_i;
    status[17]    = sub_lock_o_i;
  end
  assign codes  = {2'd0, dlev_i, 3'd0, trim_o_i, 3'd0, trim_e_i, 1'b0, boost_i, 3'd0, cal_i};

  // read data by the word index paddr[5:2] (a mux on four bits), zero off the map: the late
  // address decides through as few gates as it can
  always_comb begin
    case (widx)
      4'h0:    rsel = {29'd0, ovr_q, 1'b0, start_q};
      4'h1:    rsel = status;
      4'h2:    rsel = codes;
      4'h3:    rsel = ovrc_q;
      4'h4:    rsel = calcfg_q;
      4'h5:    rsel = lmscfg_q;
      4'h6:    rsel = {12'd0, calto_q};
      4'h7:    rsel = {12'd0, adaptto_q};
      4'h8:    rsel = {12'd0, chkto_q};
      4'h9:    rsel = {12'd0, chkwin_q};
      4'hA:    rsel = {16'd0, chkmax_q};
      4'hB:    rsel = bits_i;
      4'hC:    rsel = errs_i;
      4'hD:    rsel = {16'd0, win_q};
      default: rsel = '0;
    endcase
  end
  assign widx   = paddr_i[5:2];
  assign mapped = (paddr_i[7:6] == 2'b00) && (paddr_i[1:0] == 2'b00) && (widx <= 4'hD);
  // read-only: status, codes, bits, errs
  assign ronly  = (widx == 4'h1) || (widx == 4'h2) || (widx == 4'hB) || (widx == 4'hC);
  assign rdata  = mapped ? rsel : '0;
  assign err    = !mapped || (pwrite_i && ronly);

  assign setup = psel_i && !penable_i;
  assign wr    = wr_q;
  assign low1  = (pwdata_i[7:0] == 8'd0) ? 8'd1 : pwdata_i[7:0];

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      rdata_q   <= '0;
      err_q     <= 1'b0;
      waddr_q   <= '0;
      wr_q      <= 1'b0;
      start_q   <= RCtrl[0];
      restart_q <= 1'b0;
      ovr_q     <= RCtrl[2];
      ovrc_q    <= ROvr;
      calcfg_q  <= RCalCfg;
      lmscfg_q  <= RLmsCfg;
      calto_q   <= RCalTo;
      adaptto_q <= RAdaptTo;
      chkto_q   <= RChkTo;
      chkwin_q  <= RChkWin;
      chkmax_q  <= RChkMax;
      win_q     <= RLmsWin;
    end else begin
      restart_q <= 1'b0;
      wr_q      <= setup && pwrite_i && !err;
      if (setup) begin
        rdata_q <= rdata;
        err_q   <= err;
        waddr_q <= paddr_i;
      end
      if (wr) begin
        case (waddr_q)
          ACtrl: begin
            start_q   <= pwdata_i[0];
            restart_q <= pwdata_i[1];
            ovr_q     <= pwdata_i[2];
          end
          AOvr:     ovrc_q    <= pwdata_i & 32'h3F1F_1F71;
          ACalCfg:  calcfg_q  <= {20'd0, pwdata_i[11:8], low1};
          ALmsCfg:  lmscfg_q  <= {pwdata_i[31:8], low1};
          ACalTo:   calto_q   <= pwdata_i[19:0];
          AAdaptTo: adaptto_q <= pwdata_i[19:0];
          AChkTo:   chkto_q   <= pwdata_i[19:0];
          AChkWin:  chkwin_q  <= pwdata_i[19:0];
          AChkMax:  chkmax_q  <= pwdata_i[15:0];
          ALmsWin:  win_q     <= pwdata_i[15:0];
          default: ;
        endcase
      end
    end
  end

  assign prdata_o     = rdata_q;
  assign pready_o     = 1'b1;
  assign pslverr_o    = psel_i && penable_i && err_q;

  assign start_o      = start_q;
  assign restart_o    = restart_q;
  assign ovr_o        = ovr_q;
  assign ovr_cal_o    = ovrc_q[0];
  assign ovr_boost_o  = ovrc_q[6:4];
  assign ovr_trim_e_o = ovrc_q[12:8];
  assign ovr_trim_o_o = ovrc_q[20:16];
  assign ovr_dlev_o   = ovrc_q[29:24];
  assign nvote_o      = calcfg_q[7:0];
  assign settle_o     = calcfg_q[11:8];
  assign vote_o       = lmscfg_q[7:0];
  assign turns_o      = lmscfg_q[15:8];
  assign hold_o       = lmscfg_q[31:16];
  assign win_o        = win_q;
  assign cal_to_o     = calto_q;
  assign adapt_to_o   = adaptto_q;
  assign chk_to_o     = chkto_q;
  assign chk_win_o    = chkwin_q;
  assign chk_maxerr_o = chkmax_q;

endmodule
