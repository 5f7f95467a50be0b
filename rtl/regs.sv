// Register block on the reference clock.
module regs
  import ribspur_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       enable,
  output logic       relock,
  output logic       clear,            // one cycle
  input  state_t     state,
  input  logic       lost,
  input  logic       holding,
  input  logic       trim_rail,
  input  logic       fb_timeout,
  input  logic [3:0] band,
  input  logic [1:0] retries,
  input  logic [4:0] trim1,
  input  logic [4:0] trim2,
  input  logic [4:0] trim3,
  input  logic [4:0] trim4,
  input  logic       sign,
  input  logic [1:0] pair,
  input  logic       swap
);
  localparam logic [3:0] CTRL = 4'd0, STATUS = 4'd1, BAND = 4'd2, TRIM1 = 4'd3, TRIM2 = 4'd4,
                         TRIM3 = 4'd5, TRIM4 = 4'd6, MON = 4'd7;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b1;
      relock <= 1'b1;
      clear  <= 1'b0;
    end else begin
      clear <= we && addr == CTRL && wdata[2];
      if (we && addr == CTRL) {relock, enable} <= wdata[1:0];
    end

  wire locked = (state == S_LOCKED) && holding;

  always_comb
    case (addr)
      CTRL:    rdata = {6'd0, relock, enable};
      STATUS:  rdata = {fb_timeout, trim_rail, lost, locked, state};
      BAND:    rdata = {2'd0, retries, band};
      TRIM1:   rdata = {3'd0, trim1};
      TRIM2:   rdata = {3'd0, trim2};
      TRIM3:   rdata = {3'd0, trim3};
      TRIM4:   rdata = {3'd0, trim4};
      MON:     rdata = {4'd0, swap, pair, sign};
      default: rdata = 8'd0;
    endcase
endmodule
