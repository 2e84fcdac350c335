// ----------------------------------------------------------------------------
// dcc_reg_tb.sv: DCC register write, read-back and bank lines
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module dcc_reg_tb;

  logic             clk, rst_n, rd_clk, word_valid, wr_clk, reg_wr;
  logic [7:0][7:0]  rx_word;
  logic [5:0]       reg_addr;
  logic [15:0]      reg_wdata;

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

  dq_byte_ctrl dut (.*);

  always #833 clk = !clk;
  always #416 wr_clk = !wr_clk;

  task automatic show(string name);
    reg_addr = 6'h36;
    repeat (2) @(negedge clk);
    $display("%s %0d %b %h", name, $signed(dcc_code), dcc_lines, reg_rdata);
  endtask

  task automatic write(logic [15:0] value);
    @(negedge clk);
    reg_addr  = 6'h36;
    reg_wdata = value;
    reg_wr    = 1'b1;
    @(negedge clk);
    reg_wr    = 1'b0;
  endtask

  initial begin
    clk        = 1'b0;
    wr_clk     = 1'b0;
    rd_clk     = 1'b0;
    rx_word    = '0;
    word_valid = 1'b0;
    reg_wr     = 1'b0;
    reg_addr   = '0;
    reg_wdata  = '0;
    rst_n      = 1'b0;
    #5000;
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    show("reset");
    write(16'hff85);
    show("written");
    write(16'h007b);
    show("written");
    write(16'h003f);
    show("written");
    write(16'h0040);
    show("written");
    $finish;
  end

endmodule
