// Start-up and lock logic of ribspur.
module ribspur_logic
  import ribspur_pkg::*;
(
  // clocks and reset
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       r1,
  input  logic       r2,
  input  logic       r3,
  input  logic       r4,
  input  logic       rst_n,

  // from the analog side
  input  logic       f1,
  input  logic       f2,
  input  logic       f3,
  input  logic       f4,
  input  logic       late,
  input  logic       mon_sign,

  // registers
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  // to the analog side
  output logic       en,
  output logic       pump_en,
  output logic       force_vc,
  output logic       dll_rst,
  output logic       div_rstb,
  output logic       pfd_rst1,
  output logic       pfd_rst2,
  output logic       pfd_rst3,
  output logic       pfd_rst4,
  output logic [3:0] band,
  output logic [4:0] trim1,
  output logic [4:0] trim2,
  output logic [4:0] trim3,
  output logic [4:0] trim4,
  output logic       mon_sel1,
  output logic       mon_sel0,
  output logic       mon_swap,
  output logic       mon_rst,
  output logic       mon_strobe
);
  // RESETS
  logic ref_rst_n, fb_rst_n, fb_enable;

  rstsync u_ref_rst (.clk(ref_clk), .arst_n(rst_n), .rst_n(ref_rst_n));
  rstsync u_fb_rst (.clk(fb), .arst_n(fb_enable), .rst_n(fb_rst_n));

  // INPUTS
  // late changes on r2, half a period from the reference edge, so one flop takes it.
  logic late_q, sign_q;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) late_q <= 1'b0;
    else            late_q <= late;

  sync2 u_sign (.clk(ref_clk), .rst_n(ref_rst_n), .d(mon_sign), .q(sign_q));

  // FEEDBACK COUNT
  logic [1:0]  fine;
  logic        done, timeout, count_run;
  logic [13:0] count;
  logic [9:0]  elapsed;
  logic [8:0]  count_window;

  fbcount u_count (
    .ref_clk, .ref_rst_n, .fb, .fb_rst_n, .f1, .f2, .f3, .f4,
    .run(count_run), .window(count_window),
    .fine, .done, .count, .elapsed, .timeout
  );

  // SEQUENCER
  state_t     state;
  logic       enable, relock, clear;
  logic       release_pfd, lost, lost_event, holding, lock_arm;
  logic [1:0] offset, retries, mon_sel;
  logic       mon_rst_ref, mon_swap_ref, mon_strobe_ref;
  logic       trim_rail, fb_timeout;

  seq u_seq (
    .clk(ref_clk), .rst_n(ref_rst_n), .enable, .relock, .clear,
    .fine, .done, .count, .elapsed, .timeout, .late(late_q), .sign(sign_q), .lost_event,
    .state, .en, .dll_rst, .div_rstb, .fb_enable, .force_vc, .pump_en, .release_pfd, .offset,
    .band, .retries, .trim1, .trim2, .trim3, .trim4,
    .mon_sel, .mon_rst(mon_rst_ref), .mon_swap(mon_swap_ref), .mon_strobe(mon_strobe_ref),
    .count_run, .count_window, .lock_arm, .trim_rail, .fb_timeout
  );

  assign {mon_sel1, mon_sel0} = mon_sel;

  // LOCK DETECTOR
  lockdet u_lockdet (
    .clk(ref_clk), .rst_n(ref_rst_n), .arm(lock_arm), .clear(clear || state == S_RESET),
    .late(late_q), .done, .count, .elapsed, .timeout, .lost, .lost_event, .holding
  );

  // TAP-CLOCKED OUTPUTS
  tapctl u_taps (
    .r1, .r2, .r3, .r4, .rst_n(ref_rst_n),
    .release_pfd, .offset, .pair_high(mon_sel[1]),
    .mon_rst_ref, .mon_swap_ref, .mon_strobe_ref,
    .pfd_rst1, .pfd_rst2, .pfd_rst3, .pfd_rst4, .mon_rst, .mon_swap, .mon_strobe
  );

  // REGISTERS
  regs u_regs (
    .clk(ref_clk), .rst_n(ref_rst_n), .addr, .wdata, .we, .rdata,
    .enable, .relock, .clear,
    .state, .lost, .holding, .trim_rail, .fb_timeout, .band, .retries,
    .trim1, .trim2, .trim3, .trim4, .sign(sign_q), .pair(mon_sel), .swap(mon_swap_ref)
  );
endmodule
