`timescale 1ns / 1fs

// reset test: every output and the read data must be known during and after reset, with the clocks
// stopped, CLK_REF2 alone, and both
module lulsa_reset_tb;

  logic clk_ref2 = 1'b0;
  logic clk_fb2 = 1'b0;
  logic rst_n;
  logic [1:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic en, preset, fll_en, ss_en, locked, lol, lor, cal_fail;
  logic [2:0] band;
  bit ref_running = 1'b0;
  bit fb_running = 1'b0;
  int unknown = 0;
  int samples = 0;

  lulsa_ctrl dut (
    .clk_ref2, .clk_fb2, .rst_n,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .en, .preset, .fll_en, .ss_en, .band, .locked, .lol, .lor, .cal_fail
  );

  always #8.0 if (ref_running) clk_ref2 = !clk_ref2;

  initial begin
    #3.1;
    forever #8.0 if (fb_running) clk_fb2 = !clk_fb2;
  end

  task automatic sample(input string where);
    logic [26:0] outputs;
    outputs = {en, preset, fll_en, ss_en, band, locked, lol, lor, cal_fail, reg_rdata};
    samples++;
    for (int i = 0; i < 27; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("unknown output bit %0d %s", i, where);
      end
  endtask

  initial begin
    rst_n = 1'b0;
    #10.0;
    sample("in reset, clocks stopped");

    ref_running = 1'b1;
    #100.0;
    sample("in reset, CLK_REF2 running");

    rst_n = 1'b1;
    for (int cycle = 0; cycle < 40; cycle++) begin
      @(negedge clk_ref2);
      sample($sformatf("cycle %0d after release, CLK_FB2 stopped", cycle));
    end

    fb_running = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(negedge clk_ref2);
      reg_addr = 2'(cycle);
      sample($sformatf("cycle %0d with both clocks", cycle));
    end

    rst_n = 1'b0;
    #1.0;
    sample("reset asserted again");
    fb_running = 1'b0;
    ref_running = 1'b0;
    #100.0;
    sample("reset held, clocks stopped");

    $display("reset samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
