// ----------------------------------------------------------------------------
// strobe_lines_tb.sv: every strobe code through the registered decoder
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module strobe_lines_tb;

  localparam logic [7:0] CODE_IN_RESET = 8'd77;
  localparam int         FIRST_CODE    = 0;
  localparam int         LAST_CODE     = 255;

  logic        clk, rst_n;
  logic [7:0]  code;
  logic [39:0] lines;

  dq_strobe_lines dut (.*);

  `include "decoder_sweep.svh"

endmodule
