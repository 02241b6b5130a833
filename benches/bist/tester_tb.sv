// The production tester's trim loop on the line buffer model: from the top code down, set test_trim,
// start the March C- test, wait for bist_done and write one line of the pass log from bist_pass.
// +log=FILE names the pass log; +every_code runs all eight codes instead of stopping at the first fail,
// for the model's records. Model parameters come as plusargs (see model/linebuf.sv).
`timescale 1ns / 1ps

module tester_tb;

  localparam real PERIOD = 10.0;
  localparam int TOP_CODE = 7;
  localparam int TIMEOUT_CYCLES = 400;  // a test takes 321 cycles from its start edge to bist_done

  logic        clk = 0;
  logic        wen = 0, ren = 0;
  logic [3:0]  waddr = 0, raddr = 0;
  logic [15:0] wdata = 0, rdata;
  logic [2:0]  trim = 0, test_trim = 0;
  logic        test_mode = 0, bist_start = 0;
  logic        bist_done, bist_pass;

  linebuf_top dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    string path;
    int log, lines;
    bit every_code, stop, seen_low;

    if (!$value$plusargs("log=%s", path)) begin
      $display("error: +log=FILE is needed");
      $finish(0);
    end
    every_code = $test$plusargs("every_code");
    lines = 0;
    log = $fopen(path, "w");
    if (log == 0) begin
      $display("error: cannot write %s", path);
      $finish(0);
    end
    $fdisplay(log, "# pass log of the March C- test from the top code down, one line a code: CODE pass|fail");

    repeat (2) @(negedge clk);
    test_mode = 1;
    @(negedge clk);

    // The loop ends at the first failing code, or after code 0 with +every_code; a flag ends it, not break,
    // which Icarus 13 did not honour here.
    stop = 0;
    for (int code = TOP_CODE; code >= 0 && !stop; code--) begin
      int cycle;

      test_trim = code;
      @(negedge clk);
      bist_start = 1;
      @(negedge clk);
      bist_start = 0;
      // The tester reads bist_pass only after seeing bist_done low, then high, so a stale flag is never read.
      seen_low = bist_done === 1'b0;
      for (cycle = 0; cycle < TIMEOUT_CYCLES && !(seen_low && bist_done === 1'b1); cycle++) begin
        @(negedge clk);
        seen_low |= bist_done === 1'b0;
      end

      // A test that never finishes or leaves an unknown flag gives no line, so the search rejects the log.
      if (!seen_low || bist_done !== 1'b1 || $isunknown(bist_pass)) begin
        $display("note: code %0d: bist_done %b, bist_pass %b after %0d cycles", code, bist_done, bist_pass, cycle);
        stop = 1;
      end
      else begin
        $fdisplay(log, "%0d %s", code, bist_pass ? "pass" : "fail");
        lines++;
        stop = !bist_pass && !every_code;
      end
    end

    $fclose(log);
    $display("log_lines = %0d", lines);
    $display("end = 1");
    $finish(0);
  end

endmodule
