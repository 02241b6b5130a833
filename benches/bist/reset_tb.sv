`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 10.0;
  localparam int RESET_CYCLES = 3;
  localparam int IDLE_CYCLES = 3;

  // DEVICE
  // The macro model powers up with its array and rdata unknown, which reach the wrapper on mem_rdata.
  logic        clk = 0;
  logic        wen = 0, ren = 0, test_mode = 0, bist_start = 0;
  logic [3:0]  waddr = 4'd0, raddr = 4'd0;
  logic [15:0] wdata = 16'h0000, rdata;
  logic [2:0]  trim = 3'd3, test_trim = 3'd3;
  logic        bist_done, bist_pass;
  logic        mem_wen, mem_ren;
  logic [3:0]  mem_waddr, mem_raddr;
  logic [15:0] mem_wdata, mem_rdata;
  logic [2:0]  mem_trim;

  linebuf_test dut (.*);

  linebuf macro (
    .clk   (clk),
    .wen   (mem_wen),
    .waddr (mem_waddr),
    .wdata (mem_wdata),
    .ren   (mem_ren),
    .raddr (mem_raddr),
    .trim  (mem_trim),
    .rdata (mem_rdata)
  );

  always #(PERIOD / 2) clk = ~clk;

  // OUTPUT CHECK
  // Each vector is tested alone, because Icarus 13 gives 1 for $isunknown of a concatenation of known vectors.
  // rdata is the macro's own output passed through, so it is not counted.
  int unknown_outputs = 0;

  task automatic count_unknown(input string phase, input string name, input bit unknown);
    if (unknown) begin
      unknown_outputs++;
      $display("note: %s, %s is unknown", phase, name);
    end
  endtask

  task automatic check_outputs(input string phase);
    count_unknown(phase, "bist_done", $isunknown(bist_done));
    count_unknown(phase, "bist_pass", $isunknown(bist_pass));
    count_unknown(phase, "mem_wen", $isunknown(mem_wen));
    count_unknown(phase, "mem_waddr", $isunknown(mem_waddr));
    count_unknown(phase, "mem_wdata", $isunknown(mem_wdata));
    count_unknown(phase, "mem_ren", $isunknown(mem_ren));
    count_unknown(phase, "mem_raddr", $isunknown(mem_raddr));
    count_unknown(phase, "mem_trim", $isunknown(mem_trim));
  endtask

  // Checked from the first clock edge on, since the outputs must be known one cycle after power-up.
  initial begin
    for (int cycle = 1; cycle <= RESET_CYCLES; cycle++) begin
      @(negedge clk);
      check_outputs($sformatf("test_mode low, cycle %0d", cycle));
    end

    test_mode = 1;
    for (int cycle = 1; cycle <= IDLE_CYCLES; cycle++) begin
      @(negedge clk);
      check_outputs($sformatf("test_mode high before bist_start, cycle %0d", cycle));
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end = 1");
    $finish(0);
  end

endmodule
