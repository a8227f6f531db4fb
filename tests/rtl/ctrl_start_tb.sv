// Start sequence test: fast_start, cal_fail on an interior band, lock timeout and its restart
`timescale 1ns / 1ps

module ctrl_start_tb;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'h8;
  logic [15:0] reg_wdata = '0;
  logic        cmp = 1'b0;

  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic        hold, pump_en, swap, cmp_clk;
  logic [2:0]  mon_sel;
  logic [4:0]  dac;
  logic        locked, lol, cal_done, cal_fail, fast_start;

  ctrl dut (.*);

  // Bands 0 to 7 run the divided clock 7% fast and bands 8 to 15 7% slow, so
  // the search ends next to the gap with both neighbours out of reach.
  always #6.4 clk_ref = ~clk_ref;
  always #(band[3] === 1'b1 ? 3.2 / 0.93 : 3.2 / 1.07) clk_div = ~clk_div;

  int errors = 0;
  int cases = 0;

  task automatic judge(input string name, input bit pass, input string note);
    cases++;
    if (!pass) errors++;
    $display("case %s: %s, %s", name, pass ? "pass" : "FAIL", note);
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_write = 1'b0;
    reg_addr  = 4'h8;
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    @(negedge clk_ref);
    data     = reg_rdata;
    reg_addr = 4'h8;
  endtask

  // logic cycles from a clk_ref rising edge until `fast_start` is low at one
  task automatic cycles_to_fall(output int cycles);
    cycles = 0;
    do begin
      @(posedge clk_ref);
      #1;
      cycles++;
    end while (fast_start && cycles < 1000);
  endtask

  // every rising edge of fast_start after the start under test
  int rises = 0;
  bit watching = 1'b0;
  always @(posedge fast_start) if (watching) rises++;

  initial begin
    int cycles, done_cycle, again_cycle, high_in_reset;
    logic [15:0] value;

    // held high through reset
    rst_n = 1'b0;
    high_in_reset = 0;
    repeat (20) begin
      #10;
      if (fast_start === 1'b1) high_in_reset++;
    end
    @(negedge clk_ref);
    rst_n = 1'b1;
    cycles_to_fall(cycles);
    judge("rtl_fast_start_reset", high_in_reset == 20 && cycles == 107 + 4 && band == 4'd8 && hold,
          $sformatf("high in %0d of 20 samples in reset, low %0d cycles after rst_n with band %0d", high_in_reset,
                    cycles, band));

    // register fields at reset
    read(4'h1, value);
    judge("rtl_sequence_reset", value == 16'h466b, $sformatf("SEQUENCE reads 0x%04x", value));

    // the gap: cal_fail at cal_done, then the timeout 16 windows later, low fast_start all along
    watching = 1'b1;
    wait (cal_done);
    @(posedge clk_ref);
    done_cycle = 0;
    value = '0;
    while (!value[10] && done_cycle < 2000) begin
      @(negedge clk_ref);
      value = reg_rdata;
      done_cycle++;
    end
    judge("rtl_interior_gap", cal_fail && (band == 4'd7 || band == 4'd8) && !locked && !hold && value[10] &&
          done_cycle >= 16 * 32 && done_cycle <= 16 * 32 + 3 && rises == 0,
          $sformatf("band %0d, cal_fail %0d, STATUS 0x%04x after %0d cycles, fast_start rose %0d times", band,
                    cal_fail, value, done_cycle, rises));

    // clear, then a restart with the timeout restart set: the timeout runs
    // the search again without a new bias wait
    write(4'h0, 16'h0009);
    read(4'h8, value);
    judge("rtl_timeout_clear", !value[10], $sformatf("STATUS 0x%04x after clear", value));
    write(4'h0, 16'h0085);
    read(4'h0, value);
    judge("rtl_control_readback", value == 16'h0081, $sformatf("CONTROL reads 0x%04x", value));
    wait (!cal_done);
    wait (cal_done);
    again_cycle = 0;
    while (!hold && again_cycle < 2000) begin
      @(posedge clk_ref);
      #1;
      again_cycle++;
    end
    wait (cal_done);
    judge("rtl_timeout_restart", cal_fail && again_cycle >= 16 * 32 && again_cycle <= 16 * 32 + 1 && rises == 1,
          $sformatf("search again %0d cycles after cal_done, cal_done again on band %0d, fast_start rose %0d times",
                    again_cycle, band, rises));

    // a restart runs the bias wait again with the written length
    write(4'h1, 16'h460a);
    write(4'h0, 16'h0005);
    again_cycle = 0;
    do begin
      @(posedge clk_ref);
      #1;
      again_cycle++;
    end while (!fast_start && again_cycle < 100);
    cycles_to_fall(cycles);
    judge("rtl_fast_start_restart", rises == 2 && again_cycle + cycles == 10 + 3,
          $sformatf("fast_start rose %0d times, low %0d cycles after the restart", rises, again_cycle + cycles));

    $display("rtl_cases = %0d", cases);
    $display("rtl_failures = %0d", errors);
    $finish;
  end

  initial begin
    #200us;
    $display("rtl_cases = %0d", cases);
    $display("rtl_failures = %0d", errors + 1);
    $display("the start test timed out");
    $finish;
  end

endmodule
