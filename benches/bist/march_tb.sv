`timescale 1ns / 1ps

module march_tb;

  localparam real PERIOD = 10.0;
  localparam int ROWS = 16;
  localparam int TIMEOUT_CYCLES = 400;  // a test takes 321 cycles from its start edge to bist_done
  localparam logic [3:0] HOST_ROW = 4'd2;
  localparam logic [15:0] HOST_WORD = 16'h1234;

  // MARCH C- REFERENCE
  // Each element is an address order and its operations, a letter and a value each. The solid background
  // runs first, then the checkerboard (0x5555 in even rows, 0xaaaa in odd rows, inverted for a 1).
  localparam int ELEMENTS = 6;
  bit    descending [ELEMENTS] = '{0, 0, 0, 1, 1, 0};
  string operations [ELEMENTS] = '{"w0", "r0w1", "r1w0", "r0w1", "r1w0", "r0"};

  logic        expected_wen[$], expected_ren[$];
  logic [3:0]  expected_waddr[$], expected_raddr[$];
  logic [15:0] expected_wdata[$];

  function automatic void build_reference();
    for (int checkerboard = 0; checkerboard < 2; checkerboard++)
      for (int element = 0; element < ELEMENTS; element++)
        for (int count = 0; count < ROWS; count++) begin
          logic [3:0] row;
          logic [15:0] background;
          string steps;

          row = descending[element] ? ROWS - 1 - count : count;
          background = !checkerboard ? 16'h0000 : row[0] ? 16'haaaa : 16'h5555;
          steps = operations[element];
          for (int index = 0; index < steps.len(); index += 2) begin
            logic writing;
            writing = steps[index] == "w";
            expected_wen.push_back(writing);
            expected_waddr.push_back(row);
            expected_wdata.push_back(background ^ {16{steps[index + 1] == "1"}});
            expected_ren.push_back(!writing);
            expected_raddr.push_back(row);
          end
        end
  endfunction

  // DEVICE
  logic        clk = 0;
  logic        wen, ren, test_mode, bist_start;
  logic [3:0]  waddr, raddr;
  logic [15:0] wdata, rdata;
  logic [2:0]  trim, test_trim;
  logic        bist_done, bist_pass;

  linebuf_top dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;

  // PORT CHECKS
  // Run at the falling edge, on what the macro samples at the next rising edge.
  function automatic bit port_matches(int cycle);
    if (dut.mem_wen !== expected_wen[cycle] || dut.mem_ren !== expected_ren[cycle])
      return 0;
    if (expected_wen[cycle] && (dut.mem_waddr !== expected_waddr[cycle] || dut.mem_wdata !== expected_wdata[cycle]))
      return 0;
    if (expected_ren[cycle] && dut.mem_raddr !== expected_raddr[cycle])
      return 0;
    return 1;
  endfunction

  function automatic bit port_idle();
    return dut.mem_wen === 1'b0 && dut.mem_ren === 1'b0;
  endfunction

  task automatic run_test(input int number, input string expect_result);
    bit sequence_wrong = 0, same_row = 0, lone_pass = 0, finished = 0;
    int cycle;

    @(negedge clk);
    bist_start = 1;
    @(negedge clk);
    bist_start = 0;

    if (number > 1 && (bist_done !== 1'b0 || bist_pass !== 1'b0)) begin
      failures++;
      $display("note: test %0d, bist_done %b and bist_pass %b in the cycle after the start", number, bist_done, bist_pass);
    end

    for (cycle = 0; cycle < TIMEOUT_CYCLES; cycle++) begin
      if (!sequence_wrong && !(cycle < expected_wen.size() ? port_matches(cycle) : port_idle())) begin
        sequence_wrong = 1;
        $display("note: test %0d, cycle %0d: wen %b waddr %0d wdata %h ren %b raddr %0d, not the March C- operation",
                 number, cycle, dut.mem_wen, dut.mem_waddr, dut.mem_wdata, dut.mem_ren, dut.mem_raddr);
      end

      if (!same_row && dut.mem_wen !== 1'b0 && dut.mem_ren !== 1'b0 && dut.mem_waddr === dut.mem_raddr) begin
        same_row = 1;
        $display("note: test %0d, cycle %0d: row %0d read and written at one edge", number, cycle, dut.mem_waddr);
      end

      if (!lone_pass && bist_pass !== 1'b0 && bist_done !== 1'b1) begin
        lone_pass = 1;
        $display("note: test %0d, cycle %0d: bist_pass %b with bist_done %b", number, cycle, bist_pass, bist_done);
      end

      if (bist_done === 1'b1) begin
        finished = 1;
        break;
      end
      @(negedge clk);
    end

    failures += sequence_wrong + same_row + lone_pass;

    if (!finished) begin
      failures++;
      $display("note: test %0d, no bist_done within %0d cycles", number, TIMEOUT_CYCLES);
      return;
    end

    $display("note: test %0d, bist_pass %b after %0d cycles", number, bist_pass, cycle);
    if ($isunknown(bist_pass)) begin
      failures++;
      $display("note: test %0d, bist_pass is unknown", number);
    end
    else if ((expect_result == "pass" && bist_pass !== 1'b1) || (expect_result == "fail" && bist_pass !== 1'b0)) begin
      failures++;
      $display("note: test %0d, expected a %s", number, expect_result);
    end
  endtask

  // SCENARIO
  initial begin
    int code, tests;
    string expect_result;

    if (!$value$plusargs("test_trim=%d", code) || !$value$plusargs("expect=%s", expect_result)
        || (expect_result != "pass" && expect_result != "fail" && expect_result != "any")) begin
      $display("error: +test_trim=N and +expect=pass|fail|any are needed");
      $finish(0);
    end
    if (!$value$plusargs("tests=%d", tests))
      tests = 1;
    build_reference();

    // Host trim is the complement of test_trim, so a wrapper that passed it through would change the result.
    test_mode = 0;
    bist_start = 0;
    test_trim = code;
    trim = ~test_trim;
    wen = 0;
    waddr = 0;
    wdata = 0;
    ren = 0;
    raddr = 0;

    // HOST PORT
    @(negedge clk);
    trim = 3'd3;
    wen = 1;
    waddr = HOST_ROW;
    wdata = HOST_WORD;
    @(negedge clk);
    wen = 0;
    ren = 1;
    raddr = HOST_ROW;
    @(negedge clk);
    ren = 0;
    if (rdata !== HOST_WORD) begin
      failures++;
      $display("note: host read of row %0d gave %h", HOST_ROW, rdata);
    end

    // TEST MODE
    // The host port is left busy on another row, which the wrapper must ignore.
    trim = ~test_trim;
    test_mode = 1;
    wen = 1;
    waddr = 4'd5;
    wdata = 16'hffff;
    ren = 1;
    raddr = 4'd9;
    repeat (2) @(negedge clk);

    for (int number = 1; number <= tests; number++)
      run_test(number, expect_result);

    $display("bist_done = %0d", bist_done === 1'b1);
    $display("bist_pass = %0d", bist_pass === 1'b1);
    $display("failures = %0d", failures);
    $display("end = 1");
    $finish(0);
  end

endmodule
