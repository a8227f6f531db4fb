// Reset test: unknown inputs while rst_n is low, random inputs after it
`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n;
  logic        reg_write;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        cmp;

  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic        hold, pump_en, swap, cmp_clk;
  logic [2:0]  mon_sel;
  logic [4:0]  dac;
  logic        locked, lol, cal_done, cal_fail, fast_start;

  ctrl dut (.*);

  // 78.125 MHz logic clock, divided clock near 156.25 MHz with its own phase
  always #6.4 clk_ref = ~clk_ref;
  always #3.23 clk_div = ~clk_div;

  // every output bit, in port order
  logic [41:0] outputs;
  assign outputs = {reg_rdata, band, hold, pump_en, mon_sel, swap, cmp_clk, dac,
                    locked, lol, cal_done, cal_fail, fast_start};

  logic [41:0] unknown = '0;
  int          seed = 1;
  int          samples = 0;

  initial begin
    if ($value$plusargs("seed=%d", seed)) ;

    // reset with every input unknown
    rst_n     = 1'b0;
    reg_write = 1'bx;
    reg_addr  = 'x;
    reg_wdata = 'x;
    cmp       = 1'bx;
    #200;

    // release off the clock edges, inputs random from here on
    @(negedge clk_ref);
    reg_write = 1'b0;
    reg_addr  = $urandom(seed);
    reg_wdata = $urandom;
    cmp       = $urandom;
    rst_n     = 1'b1;

    // read every address and start the monitor while the sequencer runs
    repeat (2000) begin
      @(negedge clk_ref);
      reg_addr  = $urandom;
      reg_wdata = $urandom;
      cmp       = $urandom;
      reg_write = 1'b0;
      if (samples == 100) begin
        reg_write = 1'b1;
        reg_addr  = 4'h0;
        reg_wdata = 16'h0011;
      end
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  // outputs checked at both logic clock edges after release
  always @(clk_ref)
    if (rst_n === 1'b1) begin
      samples <= samples + 1;
      for (int index = 0; index < 42; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
    end

endmodule
