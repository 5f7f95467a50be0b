// Reset test: counts unknown or floating output bits of the logic after reset.
`timescale 1ps / 1ps
module reset_tb;
  localparam int PERIOD = 10000;

  logic ref_clk = 0, fb = 0, r1 = 0, r2 = 0, r3 = 0, r4 = 0, rst_n;
  logic f1 = 0, f2 = 0, f3 = 0, f4 = 0, late = 0, mon_sign = 0;
  logic [3:0] addr = 0;
  logic [7:0] wdata = 0;
  logic we = 0;
  logic taps_on = 0;

  wire [7:0] rdata;
  wire en, pump_en, force_vc, dll_rst, div_rstb, pfd_rst1, pfd_rst2, pfd_rst3, pfd_rst4;
  wire [3:0] band;
  wire [4:0] trim1, trim2, trim3, trim4;
  wire mon_sel1, mon_sel0, mon_swap, mon_rst, mon_strobe;

  ribspur_logic dut (.*);

  wire [55:0] outputs = {rdata, en, pump_en, force_vc, dll_rst, div_rstb, pfd_rst1, pfd_rst2, pfd_rst3,
                         pfd_rst4, band, trim1, trim2, trim3, trim4, mon_sel1, mon_sel0, mon_swap, mon_rst,
                         mon_strobe};

  // CLOCKS
  // The reference runs; the taps start later and the feedback never does.
  always #(PERIOD / 2) ref_clk = ~ref_clk;
  always @(posedge ref_clk) if (taps_on) begin
    #(PERIOD / 4 + 200) r1 = 1;
    #(PERIOD / 4) r2 = 1;
    #(PERIOD / 4) r3 = 1;
    #(PERIOD / 4) r4 = 1;
  end
  always @(negedge ref_clk) if (taps_on) begin
    #(PERIOD / 4 + 200) r1 = 0;
    #(PERIOD / 4) r2 = 0;
    #(PERIOD / 4) r3 = 0;
    #(PERIOD / 4) r4 = 0;
  end

  // CHECKS
  int unknowns = 0;

  task automatic check(input string where);
    int found = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    $display("%s: %0d unknown output bits, outputs %b", where, found, outputs);
    unknowns += found;
  endtask

  // Every flop that a tap clocks must see its reset value at its D when ref_rst_n rises, so that
  // a tap edge on either side of the release leaves the same state.
  wire [6:0] stage_d = {dut.u_taps.stage5, dut.u_taps.stage4, dut.u_taps.stage3, dut.u_taps.stage2,
                        dut.u_taps.stage1, dut.u_taps.stage0, dut.u_taps.release_pfd};
  wire [8:0] monitor_d = {dut.u_taps.mon_rst_ref, dut.u_taps.mon_swap_ref, dut.u_taps.mon_strobe_ref,
                          dut.u_taps.on_r1, dut.u_taps.on_r2};

  task automatic check_tap_inputs(input string where);
    int found = 0;
    for (int i = 0; i < 7; i++)
      if (stage_d[i] !== 1'b0) found++;
    for (int i = 0; i < 9; i++)
      if (monitor_d[i] !== (i % 3 == 2)) found++;
    $display("%s: %0d tap flop inputs off their reset values, release chain %b, monitor %b", where, found,
             stage_d, monitor_d);
    unknowns += found;
  endtask

  always @(posedge dut.ref_rst_n) begin
    check_tap_inputs("ref_rst_n released");
    #(PERIOD);
    check_tap_inputs("a reference period after the release");
  end

  task automatic check_registers(input string where);
    for (int a = 0; a < 16; a++) begin
      addr = a[3:0];
      #1;
      check($sformatf("%s, address %0d", where, a));
    end
    addr = 0;
  endtask

  initial begin
    // asserted with no clock at all
    rst_n = 0;
    #1000;
    check("reset held, no clock");
    check_registers("reset held, no clock");

    // released on the running reference
    repeat (5) @(posedge ref_clk);
    #(PERIOD / 3) rst_n = 1;
    #1;
    check("just after release");
    repeat (3) @(posedge ref_clk);
    #(PERIOD / 3);
    check("three cycles after release");
    taps_on = 1;
    repeat (60) @(posedge ref_clk);
    #(PERIOD / 3);
    check_registers("bias done, taps running");
    repeat (300) @(posedge ref_clk);
    #(PERIOD / 3);
    check_registers("band search with no feedback");
    repeat (500) @(posedge ref_clk);
    #(PERIOD / 3);
    check_registers("after the feedback timeout");

    // asserted again while everything runs
    rst_n = 0;
    #1;
    check("reset asserted while running");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
