// Real-number model of the lark-linebuf macro: 16 words of 16 bits, one write port, one self-timed read port.
`timescale 1ns / 1ps

module linebuf #(
  // Defaults are the typical corner, model/corners/tt.args rounded. A corner's set comes from the model bench
  // (model/corners/CORNER.args) and is passed as plusargs of the same names in lower case (+t_enable_ns=1.03),
  // which override these.
  parameter real T_ENABLE_NS    = 0.893, // clock to read enable at the predecoder
  parameter real T_WORDLINE_NS  = 0.442, // read enable to the selected wordline's half-current voltage
  parameter real C_BITLINE_FF   = 37.6,  // read bitline, extracted column
  parameter real V_SWING_V      = 0.754, // precharge level to the sense trip point
  parameter real I_READ_UA      = 87.0,  // read stack less the half-keeper, over the swing
  parameter real T_SAE_BASE_NS  = 0.886, // read enable to sae, the replica's line taken back to code 0
  parameter real T_STEP_NS      = 0.105, // trim step
  parameter real T_SAE_CODE0_NS = 0.763, // read enable to sae at code 0, from the replica wordline
  parameter real M_F_NS         = 0.125, // smallest margin at which the latch still reads right
  parameter real T_LATCH_NS     = 0.287  // sae to rdata at one standard-cell input
) (
  input  logic        clk,
  input  logic        wen,
  input  logic [3:0]  waddr,
  input  logic [15:0] wdata,
  input  logic        ren,
  input  logic [3:0]  raddr,
  input  logic [2:0]  trim,
  output logic [15:0] rdata
);

  // PARAMETERS OF THIS RUN
  real t_enable, t_wordline, c_bitline, v_swing, i_read, t_sae_base, t_step, t_sae_code0, m_f, t_latch;

  initial begin
    if (!$value$plusargs("t_enable_ns=%f", t_enable)) t_enable = T_ENABLE_NS;
    if (!$value$plusargs("t_wordline_ns=%f", t_wordline)) t_wordline = T_WORDLINE_NS;
    if (!$value$plusargs("c_bitline_ff=%f", c_bitline)) c_bitline = C_BITLINE_FF;
    if (!$value$plusargs("v_swing_v=%f", v_swing)) v_swing = V_SWING_V;
    if (!$value$plusargs("i_read_ua=%f", i_read)) i_read = I_READ_UA;
    if (!$value$plusargs("t_sae_base_ns=%f", t_sae_base)) t_sae_base = T_SAE_BASE_NS;
    if (!$value$plusargs("t_step_ns=%f", t_step)) t_step = T_STEP_NS;
    if (!$value$plusargs("t_sae_code0_ns=%f", t_sae_code0)) t_sae_code0 = T_SAE_CODE0_NS;
    if (!$value$plusargs("m_f_ns=%f", m_f)) m_f = M_F_NS;
    if (!$value$plusargs("t_latch_ns=%f", t_latch)) t_latch = T_LATCH_NS;
  end

  // READ TIMING
  // fF x V / uA is ns
  function automatic real t_bitline();
    return c_bitline * v_swing / i_read;
  endfunction

  function automatic real t_crossing();
    return t_enable + t_wordline + t_bitline();
  endfunction

  // Code 0 fires sae from the replica wordline, without waiting for the replica's crossing; every other code
  // adds its steps to the replica's line.
  function automatic real t_sae(input logic [2:0] code);
    return code == 0 ? t_enable + t_sae_code0 : t_enable + t_sae_base + code * t_step;
  endfunction

  function automatic real sense_margin(input logic [2:0] code);
    return t_sae(code) - t_crossing();
  endfunction

  // access = enable + wordline + bitline + margin + latch
  function automatic real read_access(input logic [2:0] code);
    return t_crossing() + sense_margin(code) + t_latch;
  endfunction

  // ARRAY
  logic [15:0] array [16];

  initial
    for (int row = 0; row < 16; row++)
      array[row] = 'x;

  // TRIM REGISTER
  // Loaded at every rising edge, reads or not. A read takes the code loaded at its own edge, and a later change
  // of the pins reaches only the next read.
  logic [2:0] trim_q;

  // PORTS
  // A latch clocked before its bitline has crossed by m_f still sees the precharged bitline and reads 0.
  // A read of the row written at the same edge is undefined and returns X. Icarus 13 gives 1 for $isunknown
  // of a concatenation of known vectors, so each vector is tested alone.
  always @(posedge clk) begin
    logic [15:0] word;
    real access;

    trim_q = trim;
    if (ren) begin
      word = array[raddr];
      if ($isunknown(raddr) || $isunknown(trim_q) || (wen !== 1'b0 && waddr == raddr))
        word = 'x;
      else if (sense_margin(trim_q) < m_f)
        word = '0;
      access = read_access(trim_q);
      rdata <= #(access) word;
    end

    if (wen === 1'bx || (wen && $isunknown(waddr)))
      for (int row = 0; row < 16; row++)
        array[row] <= 'x;
    else if (wen)
      array[waddr] <= wdata;
  end

  initial rdata = 'x;

endmodule
