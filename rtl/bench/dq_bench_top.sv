// ----------------------------------------------------------------------------
// dq_bench_top.sv: dq_byte_ctrl with its PHY stand-in for cocotb
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module dq_bench_top #(
  parameter int CLK_PS  = 1666,
  parameter int WORD_PS = 833
) (
  input  logic             clk_run,
  input  logic             wr_clk_run,
  input  logic             rst_n,
  input  logic [5:0]       reg_addr,
  input  logic [15:0]      reg_wdata,
  input  logic             reg_wr,
  input  logic [1279:0]    burst,
  input  logic [5:0]       burst_words,
  output logic [15:0]      reg_rdata,
  output logic             rd_gate,
  output logic             rx_rst,
  output logic [7:0]       strobe_code,
  output logic [6:0]       vref_code,
  output logic [7:0][4:0]  tap_code,
  output logic             rd_pattern,
  output logic             busy,
  output logic             done,
  output logic [7:0][15:0] rd_data,
  output logic [7:0]       rd_valid,
  output logic [7:0][7:0]  tx_word,
  output logic [15:0]      violations,
  output logic [31:0]      words_sent
);

  logic            clk, wr_clk, rd_clk, word_valid;
  logic [7:0][7:0] rx_word;
  logic [4:0]      pu_code, pd_code, odt_code;
  logic [39:0]     strobe_lines;
  logic [6:0]      dcc_code;
  logic [11:0]     dcc_lines;

  // clocks made here rather than from the testbench, so no edge needs a
  // call into Python
  initial begin
    clk    = 1'b0;
    wr_clk = 1'b0;
  end

  always begin
    #(CLK_PS / 2);
    if (clk_run)
      clk = !clk;
    #(CLK_PS - CLK_PS / 2);
    if (clk_run)
      clk = !clk;
  end

  always begin
    #(WORD_PS / 2);
    if (wr_clk_run)
      wr_clk = !wr_clk;
    #(WORD_PS - WORD_PS / 2);
    if (wr_clk_run)
      wr_clk = !wr_clk;
  end

  dq_bench_phy phy (
    .rd_gate      (rd_gate),
    .rx_rst       (rx_rst),
    .burst        (burst),
    .burst_words  (burst_words),
    .strobe_code  (strobe_code),
    .strobe_lines (strobe_lines),
    .vref_code    (vref_code),
    .tap_code     (tap_code),
    .rd_clk       (rd_clk),
    .rx_word      (rx_word),
    .word_valid   (word_valid),
    .violations   (violations),
    .words_sent   (words_sent)
  );

  dq_byte_ctrl ctrl (
    .clk          (clk),
    .rst_n        (rst_n),
    .rd_clk       (rd_clk),
    .rx_word      (rx_word),
    .word_valid   (word_valid),
    .rd_gate      (rd_gate),
    .rx_rst       (rx_rst),
    .wr_clk       (wr_clk),
    .tx_word      (tx_word),
    .strobe_code  (strobe_code),
    .strobe_lines (strobe_lines),
    .vref_code    (vref_code),
    .tap_code     (tap_code),
    .dcc_code     (dcc_code),
    .dcc_lines    (dcc_lines),
    .pu_code      (pu_code),
    .pd_code      (pd_code),
    .odt_code     (odt_code),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_wr       (reg_wr),
    .reg_rdata    (reg_rdata),
    .rd_pattern   (rd_pattern),
    .busy         (busy),
    .done         (done),
    .rd_data      (rd_data),
    .rd_valid     (rd_valid)
  );

endmodule
