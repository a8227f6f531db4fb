// ctrl_monitor for ngspice's d_cosim, with a timescale and every port a single bit
`timescale 1ns / 1ps

module ctrl_monitor_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic cmp,
  output logic sel0, sel1, sel2,
  output logic swap,
  output logic cmp_clk,
  output logic dac0, dac1, dac2, dac3, dac4,
  output logic result_valid,
  output logic low0, low1, low2, low3, low4,
  output logic high0, high1, high2, high3, high4
);

  logic [2:0] mon_sel;
  logic [2:0] result_channel;
  logic [4:0] dac;
  logic [4:0] code_low;
  logic [4:0] code_high;
  logic       busy;

  ctrl_monitor ctrl (
    .clk, .rst_n, .start, .cmp, .mon_sel, .swap, .cmp_clk, .dac, .busy,
    .result_valid, .result_channel, .code_low, .code_high
  );

  assign {sel2, sel1, sel0} = mon_sel;
  assign {dac4, dac3, dac2, dac1, dac0} = dac;
  assign {low4, low3, low2, low1, low0} = code_low;
  assign {high4, high3, high2, high1, high0} = code_high;

  // The codes also go to the log, so the bench can check its bridged copies against them.
  always @(posedge clk)
    if (result_valid && result_channel == 3'd0) begin
      $display("figure rtl_code_low = %0d", code_low);
      $display("figure rtl_code_high = %0d", code_high);
    end

endmodule
