// PFD release of the logic for the transistor loop benches, with seq's hold in bench logic.
`timescale 1ns / 1ps

module loop_release
  import ribspur_pkg::*;
(
  input  logic [12:0] in,
  output logic [8:0]  out
);
  // seq's P_HOLD count, which is local to seq
  localparam int HOLD_CYCLES = RELEASE_CYCLES + 2;

  logic rst_n, ref_clk, fb, r1, r2, r3, r4, f1, f2, f3, f4, late, judge;
  logic pfd_rst1, pfd_rst2, pfd_rst3, pfd_rst4;
  logic release_pfd, pump_en, late_seen;
  logic [1:0] offset;

  assign {rst_n, ref_clk, fb, r1, r2, r3, r4, f1, f2, f3, f4, late, judge} = in;
  // An XSPICE output is low at the operating point, before the model has run. The resets go
  // out inverted and the bridge inverts them back, so the PFDs are held from t = 0. pump_en
  // goes out as it is, since low is the pump's off state.
  assign out = {~pfd_rst1, ~pfd_rst2, ~pfd_rst3, ~pfd_rst4, release_pfd, offset, late_seen, pump_en};

  // RESETS
  logic ref_rst_n, fb_rst_n;

  rstsync u_ref_rst (.clk(ref_clk), .arst_n(rst_n), .rst_n(ref_rst_n));
  rstsync u_fb_rst (.clk(fb), .arst_n(rst_n), .rst_n(fb_rst_n));

  // LATE INPUT
  // One flop on the reference edge, as in ribspur_logic.
  logic late_q;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) late_q <= 1'b0;
    else            late_q <= late;

  // FEEDBACK LATENESS
  logic [1:0] fine;

  fbcount u_count (
    .ref_clk, .ref_rst_n, .fb, .fb_rst_n, .f1, .f2, .f3, .f4,
    .run(1'b0), .window(9'd0),
    .fine, .done(), .count(), .elapsed(), .timeout()
  );

  // HOLD AND RELEASE
  // Stands for seq's P_HOLD: the PFDs stay in reset and the pump off for HOLD_CYCLES
  // reference edges. At the last, the pump is enabled and the PFDs leave reset with the offset
  // that `fine` gives there, as seq does.
  logic [15:0] timer;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      timer       <= '0;
      release_pfd <= 1'b0;
      pump_en     <= 1'b0;
      offset      <= 2'd2;
    end else if (!release_pfd) begin
      timer <= timer + 1'b1;
      if (timer >= 16'(HOLD_CYCLES - 1)) begin
        offset      <= release_offset(fine);
        release_pfd <= 1'b1;
        pump_en     <= 1'b1;
      end
    end

  // JUDGED WINDOW
  // late as seq's P_RUN collects it, over the cycles in which the bench holds judge high.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) late_seen <= 1'b0;
    else            late_seen <= judge && (late_seen || late_q);

  // RELEASE CHAIN
  tapctl u_taps (
    .r1, .r2, .r3, .r4, .rst_n(ref_rst_n),
    .release_pfd, .offset, .pair_high(1'b0),
    .mon_rst_ref(1'b1), .mon_swap_ref(1'b0), .mon_strobe_ref(1'b0),
    .pfd_rst1, .pfd_rst2, .pfd_rst3, .pfd_rst4, .mon_rst(), .mon_swap(), .mon_strobe()
  );
endmodule
