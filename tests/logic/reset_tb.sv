// ----------------------------------------------------------------------------
// reset_tb.sv: unknown inputs through reset, no unknown output after
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

  localparam int CLK_HALF  = 833;
  localparam int WORD_HALF = 416;
  localparam int CHECK_CLK = 2000;
  localparam int OUTPUTS   = 2 + 64 + 8 + 40 + 7 + 40 + 7 + 12 + 15 + 16 + 3 + 128 + 8;

  logic             clk, rst_n, rd_clk, word_valid, wr_clk, reg_wr;
  logic [7:0][7:0]  rx_word;
  logic [5:0]       reg_addr;
  logic [15:0]      reg_wdata;
  logic             clocks;

  logic             rd_gate, rx_rst, rd_pattern, busy, done;
  logic [7:0][7:0]  tx_word;
  logic [7:0]       strobe_code, rd_valid;
  logic [39:0]      strobe_lines;
  logic [6:0]       vref_code, dcc_code;
  logic [11:0]      dcc_lines;
  logic [7:0][4:0]  tap_code;
  logic [4:0]       pu_code, pd_code, odt_code;
  logic [15:0]      reg_rdata;
  logic [7:0][15:0] rd_data;

  logic [OUTPUTS-1:0] outputs, unknown;
  int               count;

  dq_byte_ctrl dut (.*);

  assign outputs = {rd_gate, rx_rst, tx_word, strobe_code, strobe_lines, vref_code, tap_code,
                    dcc_code, dcc_lines, pu_code, pd_code, odt_code, reg_rdata, rd_pattern, busy, done, rd_data,
                    rd_valid};

  // clocks are unknown until they start, the strobe clock never starts
  always #CLK_HALF  clk    = clocks ? !clk : 1'bx;
  always #WORD_HALF wr_clk = clocks ? !wr_clk : 1'bx;

  initial begin
    clocks     = 1'b0;
    clk        = 1'bx;
    wr_clk     = 1'bx;
    rd_clk     = 1'bx;
    rst_n      = 1'b0;
    rx_word    = 'x;
    word_valid = 1'bx;
    reg_wr     = 1'bx;
    reg_addr   = 'x;
    reg_wdata  = 'x;
    unknown    = '0;

    #20000;
    clk    = 1'b0;
    wr_clk = 1'b0;
    clocks = 1'b1;
    #20000;

    // release with every input at its idle value
    @(negedge clk);
    rd_clk     = 1'b0;
    rx_word    = '0;
    word_valid = 1'b0;
    reg_wr     = 1'b0;
    reg_addr   = '0;
    reg_wdata  = '0;
    rst_n      = 1'b1;

    // start training and the write PRBS with no strobe, then keep watching
    repeat (8) @(negedge clk);
    reg_wdata = 16'h0009;
    reg_wr    = 1'b1;
    @(negedge clk);
    reg_wr    = 1'b0;
    reg_wdata = '0;
    repeat (CHECK_CLK) @(negedge clk);

    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      count += int'(unknown[i]);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

  // every output bit from release on
  always @(posedge clk or negedge clk) begin
    if (rst_n === 1'b1) begin
      for (int i = 0; i < OUTPUTS; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown[i] = 1'b1;
    end
  end

endmodule
