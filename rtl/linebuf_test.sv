// Test wrapper of the line buffer, which hands both macro ports and the trim code to the March C- controller in test mode.
module linebuf_test (
  input  logic        clk,

  // HOST PORT
  input  logic        wen,
  input  logic [3:0]  waddr,
  input  logic [15:0] wdata,
  input  logic        ren,
  input  logic [3:0]  raddr,
  input  logic [2:0]  trim,
  output logic [15:0] rdata,

  // TEST PINS
  input  logic        test_mode,
  input  logic        bist_start,
  input  logic [2:0]  test_trim,
  output logic        bist_done,
  output logic        bist_pass,

  // MACRO SIDE
  output logic        mem_wen,
  output logic [3:0]  mem_waddr,
  output logic [15:0] mem_wdata,
  output logic        mem_ren,
  output logic [3:0]  mem_raddr,
  output logic [2:0]  mem_trim,
  input  logic [15:0] mem_rdata
);

  // START EDGE
  // The controller is held in reset while test_mode is low, since the pins carry no reset.
  logic start_previous, start;

  always_ff @(posedge clk)
    start_previous <= bist_start;

  assign start = test_mode && bist_start && !start_previous;

  // CONTROLLER
  logic        test_wen, test_ren;
  logic [3:0]  test_waddr, test_raddr;
  logic [15:0] test_wdata;

  march_controller controller (
    .clk       (clk),
    .reset     (!test_mode),
    .start     (start),
    .mem_wen   (test_wen),
    .mem_waddr (test_waddr),
    .mem_wdata (test_wdata),
    .mem_ren   (test_ren),
    .mem_raddr (test_raddr),
    .mem_rdata (mem_rdata),
    .done      (bist_done),
    .pass      (bist_pass)
  );

  // PORT SELECT
  assign mem_wen   = test_mode ? test_wen   : wen;
  assign mem_waddr = test_mode ? test_waddr : waddr;
  assign mem_wdata = test_mode ? test_wdata : wdata;
  assign mem_ren   = test_mode ? test_ren   : ren;
  assign mem_raddr = test_mode ? test_raddr : raddr;
  assign mem_trim  = test_mode ? test_trim  : trim;
  assign rdata     = mem_rdata;

endmodule
