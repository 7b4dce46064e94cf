// tb_reset: reset test of mgs_ctrl under Icarus Verilog (iverilog -g2012), a four-state
// simulator: every flop starts unknown (X), unlike Verilator's zeros.  Holds rst_n low with the
// clock running and then releases it, with every input at a known level, and fails on any X or
// Z on an output from 1 ns after rst_n falls: through the reset, the release and 60 frames after
// it, with a cal_start in frame 25 (a whole search: the search's registers must also come out
// of reset known).
// Prints free text and one figure line: failures = N (run by benches/ctrl/run_reset.sh).

`timescale 1ps / 1ps

module tb_reset;

  localparam int HALF = 3125;

  logic        clk = 1'b0, rst_n = 1'b1, cal_start = 1'b0, cmp_p = 1'b0, cmp_n = 1'b1;
  logic [3:0]  tc_code = 4'd5;
  logic        smp, rst_top, cmp_clk, cal, clr, amp_rst, amp_en, dout_valid, cal_done, cal_err;
  logic [7:0]  b, dout;
  logic [3:0]  s;
  logic [1:0]  f;
  logic [2:0]  chg, sa, sb, sc;
  logic [14:0] tc;

  mgs_ctrl dut (.*);

  logic [58:0] outs;
  assign outs = {smp, rst_top, cmp_clk, b, cal, s, f, clr, chg, sa, sb, sc,
                 amp_rst, amp_en, tc, dout, dout_valid, cal_done, cal_err};

  int failures = 0, nchecks = 0, nedges = 0;
  bit armed = 0;

  // the comparator: alternates its decision at every firing (known levels only)
  always @(posedge cmp_clk) begin
    #800;
    cmp_p = ~cmp_p;
    cmp_n = ~cmp_p;
  end

  always #(HALF) clk = ~clk;

  // every output, 1 ns after each clock edge and at every change once armed
  always @(outs) if (armed) begin
    nchecks++;
    if ($isunknown(outs)) begin
      failures++;
      if (failures <= 20) $display("FAIL %0t ps: an output is X or Z: %b", $time, outs);
    end
  end

  always @(clk) if (armed) begin
    #1000;
    nchecks++;
    if ($isunknown(outs)) begin
      failures++;
      if (failures <= 20) $display("FAIL %0t ps: an output is X or Z after a clock edge: %b", $time, outs);
    end
    nedges++;
  end

  initial begin
    #100 rst_n = 1'b0;          // asserted asynchronously while the flops are unknown
    #1000 armed = 1;            // every output known 1 ns after reset asserts
    repeat (6) @(posedge clk);  // reset held over several edges
    #700 rst_n = 1'b1;
    repeat (25 * 16) @(posedge clk);
    #700 cal_start = 1'b1;      // a search (the start-up hold has passed)
    @(posedge clk);
    #700 cal_start = 1'b0;
    repeat (70 * 16) @(posedge clk);
    if (!cal_done) begin
      failures++;
      $display("FAIL: the search did not end (cal_done low)");
    end
    if (nedges < 2000) begin
      failures++;
      $display("FAIL: the bench checked only %0d edges", nedges);
    end
    $display("reset bench: %0d checks over %0d clock edges, cal_done %0d, tc %b", nchecks, nedges, cal_done, tc);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
