// Gate-level power-down test of the routed msr_block (power-pin netlist, USE_POWER_PINS models).
// Two power cycles, one with each data pattern: before each, the retention cells' outputs are
// recorded; after the wake-up they must give back the same values. While the region is off:
// every region output is clamped to 0 (msr_isolo_1), the switched VDD is released by all headers
// (z), the header chain acknowledges, the always-on buffer still drives ISO into the region, and a
// leaf cell on the switched VDD has lost its output (x). Prints one "CHECK ok|FAIL" line per check
// and "GLS PASS n" or "GLS FAIL n".
// Without USE_POWER_PINS it runs on the RTL of block/msr_block.v with the cells' plain models: the
// same sequence and retention checks, no supplies (msr.block.gls.simulate_rtl).
`timescale 1ns/1ps
module msr_block_tb;
  reg clk = 0, rst_n = 0, sleep_req = 0;
  reg [3:0] din = 4'b0000;
  supply1 VDDAO;
  supply0 VSS;
  wire powered, q_cg, q_ff;
`ifdef HAVE_msr_bdfrbp_1
  wire q_bff;
`endif
`ifdef HAVE_msr_ldfrbp_1
  wire q_lff;
`endif
`ifdef HAVE_msr_cedlhq_1
  wire q_ce;
`endif
`ifdef HAVE_msr_dicedlhq_1
  wire q_dice;
`endif

  msr_block dut (.clk(clk), .rst_n(rst_n), .sleep_req(sleep_req), .din(din), .powered(powered),
                 .q_cg(q_cg), .q_ff(q_ff)
`ifdef USE_POWER_PINS
               , .VDDAO(VDDAO), .VSS(VSS)
`endif
`ifdef HAVE_msr_bdfrbp_1
               , .q_bff(q_bff)
`endif
`ifdef HAVE_msr_ldfrbp_1
               , .q_lff(q_lff)
`endif
`ifdef HAVE_msr_cedlhq_1
               , .q_ce(q_ce)
`endif
`ifdef HAVE_msr_dicedlhq_1
               , .q_dice(q_dice)
`endif
  );

  always #5 clk = ~clk;

  integer fails = 0, checks = 0;
  task check(input cond, input [8*48-1:0] what);
    begin
      checks = checks + 1;
      if (cond) $display("CHECK ok   %0s (t=%0t)", what, $time);
      else begin fails = fails + 1; $display("CHECK FAIL %0s (t=%0t)", what, $time); end
    end
  endtask

  // The retention outputs, packed (x where a cell is not in the build).
  function [3:0] retained;
    input dummy;
    begin
      retained = 4'bxxxx;
`ifdef HAVE_msr_bdfrbp_1
      retained[0] = q_bff;
`endif
`ifdef HAVE_msr_ldfrbp_1
      retained[1] = q_lff;
`endif
`ifdef HAVE_msr_cedlhq_1
      retained[2] = q_ce;
`endif
`ifdef HAVE_msr_dicedlhq_1
      retained[3] = q_dice;
`endif
    end
  endfunction

  // Which of the four retention outputs are in the build (1: the cell is there).
  function [3:0] present;
    input dummy;
    begin
      present = 4'b0000;
`ifdef HAVE_msr_bdfrbp_1
      present[0] = 1'b1;
`endif
`ifdef HAVE_msr_ldfrbp_1
      present[1] = 1'b1;
`endif
`ifdef HAVE_msr_cedlhq_1
      present[2] = 1'b1;
`endif
`ifdef HAVE_msr_dicedlhq_1
      present[3] = 1'b1;
`endif
    end
  endfunction

  // Every retention output of the build is 0 or 1.
  function all_known;
    input [3:0] v;
    integer i;
    reg [3:0] p;
    begin
      all_known = 1'b1;
      p = present(0);
      for (i = 0; i < 4; i = i + 1)
        if (p[i] && v[i] !== 1'b0 && v[i] !== 1'b1) all_known = 1'b0;
    end
  endfunction

  reg [3:0] saved;
  reg clamp_ok;
  // Patterns: every datapath node takes both values (block/msr_block.v: s0 = !din[0], c0 = C(s0, din[1]), ...).
  // pattern A = 4'b1101: q_cg = q_ff = 0; pattern B = 4'b1010: q_cg = q_ff = 1.
  task power_cycle(input [3:0] pattern, input expect_q);
    integer k;
    begin
      din = pattern;
      repeat (4) @(posedge clk);
      #1;
      check(powered === 1'b1, "region powered while running");
      check(q_cg === expect_q, "C-element output in the run state");
      check(q_ff === expect_q, "kit flop output in the run state");
      saved = retained(0);
      check(all_known(saved), "retention outputs known before the power-down");
      sleep_req = 1;
      @(negedge powered);
      #1;
      check(q_cg === 1'b0 && q_ff === 1'b0, "outputs clamped to 0 by isolation");
`ifdef USE_POWER_PINS
      wait (dut.VDD === 1'bz);
      #1;
      check(dut.VDD === 1'bz, "all headers released the switched VDD");
      check(dut.g_st.Y === 1'bx, "leaf cell on the switched VDD lost its output");
`else
      wait (dut.sleep === 1'b1);
      #1;
`endif
      check(dut.g_ab_iso.X === 1'b1, "always-on buffer drives ISO with VDD off");
      // inputs toggle while the region is off; the outputs stay clamped
      clamp_ok = 1;
      for (k = 0; k < 6; k = k + 1) begin
        din = ~din; @(posedge clk); #1;
        if (q_cg !== 1'b0 || q_ff !== 1'b0) clamp_ok = 0;
      end
      check(clamp_ok, "outputs stay clamped while VDD is off");
      din = pattern;
      sleep_req = 0;
`ifdef USE_POWER_PINS
      wait (dut.VDD === 1'b1);
      #1;
      check(dut.VDD === 1'b1, "headers drive the switched VDD again");
`endif
      @(posedge powered);
      #1;
      check(retained(0) === saved, "retention cells give back their state");
      repeat (4) @(posedge clk);
      #1;
      check(q_cg === expect_q, "C-element works after the wake-up");
    end
  endtask

`ifndef USE_POWER_PINS
  // The premise of block/msr_block.sdc's hold exception through msr_cgcel2_1's phase pins: SLEEP never
  // changes at a clock edge where the region's clock clk_g rises. Counted on the RTL, where both are nets.
  integer sleep_edges = 0, sleep_at_clk_g = 0;
  reg sleep_before;
  always @(posedge clk) begin
    sleep_before = dut.sleep;
    #1;
    if (sleep_before !== 1'bx && dut.sleep !== sleep_before) begin   // not the reset's x -> 0
      sleep_edges = sleep_edges + 1;
      if (dut.clk_g === 1'b1) sleep_at_clk_g = sleep_at_clk_g + 1;
    end
  end
`endif

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1;
    power_cycle(4'b1101, 1'b0);
    power_cycle(4'b1010, 1'b1);
`ifndef USE_POWER_PINS
    check(sleep_edges == 4 && sleep_at_clk_g == 0, "SLEEP changes 4 times, never as clk_g rises");
`endif
    if (fails == 0) $display("GLS PASS %0d", checks);
    else $display("GLS FAIL %0d of %0d", fails, checks);
    $finish;
  end

  initial begin
    #20000;
    $display("CHECK FAIL timeout: the power sequence did not complete");
    $display("GLS FAIL timeout");
    $finish;
  end
endmodule
