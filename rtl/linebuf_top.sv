// Line buffer with its test wrapper around the macro model, for simulation only.
module linebuf_top (
  input  logic        clk,
  input  logic        wen,
  input  logic [3:0]  waddr,
  input  logic [15:0] wdata,
  input  logic        ren,
  input  logic [3:0]  raddr,
  input  logic [2:0]  trim,
  output logic [15:0] rdata,
  input  logic        test_mode,
  input  logic        bist_start,
  input  logic [2:0]  test_trim,
  output logic        bist_done,
  output logic        bist_pass
);

  logic        mem_wen, mem_ren;
  logic [3:0]  mem_waddr, mem_raddr;
  logic [15:0] mem_wdata, mem_rdata;
  logic [2:0]  mem_trim;

  linebuf_test test (.*);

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

endmodule
