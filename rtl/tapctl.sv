// PFD reset release and monitor controls, retimed on the master taps.
module tapctl (
  input  logic       r1,
  input  logic       r2,
  input  logic       r3,
  input  logic       r4,
  input  logic       rst_n,          // reference-domain reset, asserted asynchronously
  input  logic       release_pfd,    // reference domain; low holds all four PFDs in reset
  input  logic [1:0] offset,         // release offset in quarter periods, 1 to 3; static while released
  input  logic       pair_high,      // mon_sel1: pairs 3 and 4
  input  logic       mon_rst_ref,
  input  logic       mon_swap_ref,
  input  logic       mon_strobe_ref,
  output logic       pfd_rst1,
  output logic       pfd_rst2,
  output logic       pfd_rst3,
  output logic       pfd_rst4,
  output logic       mon_rst,
  output logic       mon_swap,
  output logic       mon_strobe
);
  // RELEASE CHAIN
  // Stage s is clocked by tap (s mod 4) + 1, so it rises s quarter periods after stage 0.
  // PFD k leaves reset with stage k - 1 + offset, at r_k plus the offset.
  logic stage0, stage1, stage2, stage3, stage4, stage5, stage6;

  always_ff @(posedge r1 or negedge rst_n)
    if (!rst_n) {stage4, stage0} <= 2'b00;
    else        {stage4, stage0} <= {stage3, release_pfd};

  always_ff @(posedge r2 or negedge rst_n)
    if (!rst_n) {stage5, stage1} <= 2'b00;
    else        {stage5, stage1} <= {stage4, stage0};

  always_ff @(posedge r3 or negedge rst_n)
    if (!rst_n) {stage6, stage2} <= 2'b00;
    else        {stage6, stage2} <= {stage5, stage1};

  always_ff @(posedge r4 or negedge rst_n)
    if (!rst_n) stage3 <= 1'b0;
    else        stage3 <= stage2;

  // The offset changes only while every stage is low, so the selection cannot glitch.
  wire [6:0] stage = {stage6, stage5, stage4, stage3, stage2, stage1, stage0};

  assign {pfd_rst4, pfd_rst3, pfd_rst2, pfd_rst1} =
      offset == 2'd1 ? ~stage[4:1] :
      offset == 2'd3 ? ~stage[6:3] :
                       ~stage[5:2];

  // MONITOR CONTROLS
  // rst, swap and strobe must change between the pulses of the selected pair (k, k-1):
  // on r1 for pairs 3 and 4, on r3 for pairs 1 and 2.
  logic [2:0] on_r1, on_r2, on_r3;

  always_ff @(posedge r1 or negedge rst_n)
    if (!rst_n) on_r1 <= 3'b100;
    else        on_r1 <= {mon_rst_ref, mon_swap_ref, mon_strobe_ref};

  always_ff @(posedge r2 or negedge rst_n)
    if (!rst_n) on_r2 <= 3'b100;
    else        on_r2 <= on_r1;

  always_ff @(posedge r3 or negedge rst_n)
    if (!rst_n) on_r3 <= 3'b100;
    else        on_r3 <= on_r2;

  assign {mon_rst, mon_swap, mon_strobe} = pair_high ? on_r1 : on_r3;
endmodule
