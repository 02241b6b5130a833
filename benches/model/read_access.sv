// Reads of zeros, ones and zeros on the macro model, timed from the clock edge as on the transistors.
`timescale 1ns / 1ps

module read_access;

  localparam real PERIOD = 10.0;
  localparam logic [3:0] ONES_ROW = 15, ZEROS_ROW = 0;

  logic        clk = 0;
  logic        wen = 0, ren = 0;
  logic [3:0]  waddr = 0, raddr = 0;
  logic [15:0] wdata = 0;
  logic [2:0]  trim;
  logic [15:0] rdata;

  linebuf dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // READS
  int errors = 0;
  real worst = 0;
  realtime dut_change;

  always @(rdata) dut_change = $realtime;

  task automatic read(input logic [3:0] row, input logic [15:0] expected, input bit timed);
    realtime clock_edge;
    @(negedge clk);
    ren = 1;
    raddr = row;
    @(posedge clk);
    clock_edge = $realtime;
    @(negedge clk);
    ren = 0;
    if (rdata !== expected) begin
      errors++;
      $display("row %0d read %h, expected %h", row, rdata, expected);
    end
    else if (timed)
      worst = worst > dut_change - clock_edge ? worst : dut_change - clock_edge;
  endtask

  initial begin
    int code;
    if (!$value$plusargs("code=%d", code)) begin
      $display("error: no +code=N");
      $finish;
    end
    trim = code;

    // STORED DATA
    @(negedge clk);
    wen = 1;
    waddr = ONES_ROW;
    wdata = '1;
    @(negedge clk);
    waddr = ZEROS_ROW;
    wdata = '0;
    @(negedge clk);
    wen = 0;

    // The first read leaves rdata known, so the next two each change every bit.
    read(ZEROS_ROW, '0, 0);
    read(ONES_ROW, '1, 1);
    read(ZEROS_ROW, '0, 1);

    $display("errors = %0d", errors);
    $display("read_access_ns = %.4f", worst);
    $display("crossing_ns = %.4f", dut.t_crossing());
    $display("sense_margin_ns = %.4f", dut.sense_margin(trim));
    $display("done");
    $finish;
  end

endmodule
