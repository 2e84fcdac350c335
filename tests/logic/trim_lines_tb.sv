// ----------------------------------------------------------------------------
// trim_lines_tb.sv: every dcc_code through the registered bank decoder
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module trim_lines_tb;

  localparam logic [6:0] CODE_IN_RESET = 7'd45;
  localparam int         FIRST_CODE    = -64;
  localparam int         LAST_CODE     = 63;

  logic        clk, rst_n;
  logic [6:0]  code;
  logic [11:0] lines;

  dq_trim_lines dut (.*);

  `include "decoder_sweep.svh"

endmodule
