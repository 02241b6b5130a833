// March C- self-test of the line buffer, one port operation a cycle, on a solid and then a checkerboard background.
module march_controller (
  input  logic        clk,
  input  logic        reset,     // synchronous
  input  logic        start,     // one cycle
  output logic        mem_wen,
  output logic [3:0]  mem_waddr,
  output logic [15:0] mem_wdata,
  output logic        mem_ren,
  output logic [3:0]  mem_raddr,
  input  logic [15:0] mem_rdata,
  output logic        done,
  output logic        pass
);

  typedef enum logic [1:0] {IDLE, RUN, DRAIN} state_t;

  state_t      state;
  logic        checkerboard;
  logic [2:0]  element;
  logic        step;             // operation within the element
  logic [3:0]  row;              // count in the element's own order
  logic        check;            // a read was issued at the last edge
  logic [15:0] expected;
  logic        failed;

  // ELEMENT TABLE
  // up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0)
  logic descending, two_steps, read_value, write_value;

  always_comb begin
    descending  = 1'b0;
    two_steps   = 1'b1;
    read_value  = 1'b0;
    write_value = 1'b0;
    case (element)
      3'd0: two_steps = 1'b0;
      3'd1: write_value = 1'b1;
      3'd2: read_value = 1'b1;
      3'd3: begin
        descending  = 1'b1;
        write_value = 1'b1;
      end
      3'd4: begin
        descending = 1'b1;
        read_value = 1'b1;
      end
      default: two_steps = 1'b0;
    endcase
  end

  // OPERATION OF THIS CYCLE
  logic        reading;
  logic [3:0]  address;
  logic [15:0] background;

  assign reading    = element == 3'd5 || (two_steps && !step);
  assign address    = descending ? ~row : row;
  assign background = checkerboard ? (address[0] ? 16'haaaa : 16'h5555) : 16'h0000;

  assign mem_wen   = state == RUN && !reading;
  assign mem_ren   = state == RUN && reading;
  assign mem_waddr = address;
  assign mem_raddr = address;
  assign mem_wdata = background ^ {16{write_value}};

  // COMPARE
  // An unknown word makes the condition unknown and takes the miss, so a read of X never passes.
  logic miss;

  always_comb begin
    miss = 1'b1;
    if (!check || mem_rdata == expected)
      miss = 1'b0;
  end

  // SEQUENCE
  always_ff @(posedge clk) begin
    if (reset) begin
      state        <= IDLE;
      checkerboard <= 1'b0;
      element      <= 3'd0;
      step         <= 1'b0;
      row          <= 4'd0;
      check        <= 1'b0;
      expected     <= 16'h0000;
      failed       <= 1'b0;
      done         <= 1'b0;
      pass         <= 1'b0;
    end
    else if (start) begin
      state        <= RUN;
      checkerboard <= 1'b0;
      element      <= 3'd0;
      step         <= 1'b0;
      row          <= 4'd0;
      check        <= 1'b0;
      failed       <= 1'b0;
      done         <= 1'b0;
      pass         <= 1'b0;
    end
    else begin
      case (state)
        RUN: begin
          check    <= reading;
          expected <= background ^ {16{read_value}};
          failed   <= failed | miss;

          if (two_steps && !step)
            step <= 1'b1;
          else begin
            step <= 1'b0;
            row  <= row + 4'd1;
            if (row == 4'd15) begin
              if (element != 3'd5)
                element <= element + 3'd1;
              else if (!checkerboard) begin
                element      <= 3'd0;
                checkerboard <= 1'b1;
              end
              else
                state <= DRAIN;
            end
          end
        end

        DRAIN: begin
          check <= 1'b0;
          done  <= 1'b1;
          pass  <= !(failed | miss);
          state <= IDLE;
        end

        default: ;
      endcase
    end
  end

endmodule
