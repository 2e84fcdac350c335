// ----------------------------------------------------------------------------
// dq_bench_phy.sv: read-path PHY stand-in that replays one burst
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module dq_bench_phy #(
  parameter int WORDS   = 20,
  parameter int LATENCY = 2500,
  parameter int PERIOD  = 833
) (
  input  logic                  rd_gate,
  input  logic                  rx_rst,
  input  logic [WORDS*64-1:0]   burst,
  input  logic [5:0]            burst_words,
  input  logic [7:0]            strobe_code,
  input  logic [39:0]           strobe_lines,
  input  logic [6:0]            vref_code,
  input  logic [7:0][4:0]       tap_code,
  output logic                  rd_clk,
  output logic [7:0][7:0]       rx_word,
  output logic                  word_valid,
  output logic [15:0]           violations,
  output logic [31:0]           words_sent
);

  logic [94:0] codes;
  int          word;

  initial begin
    rd_clk     = 1'b0;
    rx_word    = '0;
    word_valid = 1'b0;
    violations = '0;
    words_sent = '0;
  end

  assign codes = {strobe_code, strobe_lines, vref_code, tap_code};

  // the testbench loads burst within LATENCY of the gate opening; the
  // strobe, and so rd_clk, stops when the gate closes
  always @(posedge rd_gate) begin
    if (rx_rst)
      violations = violations + 16'd1;
    #LATENCY;
    word = 0;
    while (word < int'(burst_words) && rd_gate && !rx_rst) begin
      rx_word    = burst[64 * word +: 64];
      word_valid = 1'b1;
      #(PERIOD / 2) rd_clk = 1'b1;
      words_sent = words_sent + 32'd1;
      #(PERIOD - PERIOD / 2) rd_clk = 1'b0;
      word = word + 1;
    end
    word_valid = 1'b0;
  end

  always @(codes) begin
    if (rd_gate)
      violations = violations + 16'd1;
  end

endmodule
