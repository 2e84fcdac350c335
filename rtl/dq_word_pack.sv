// ----------------------------------------------------------------------------
// dq_word_pack.sv: pairs 8-bit read words into 16-bit FIFO entries
// ----------------------------------------------------------------------------

module dq_word_pack (
  input  logic             rd_clk,
  input  logic             rd_rst_n,
  input  logic [7:0][7:0]  rx_word,
  input  logic             word_valid,
  input  logic             full,
  output logic             wen,
  output logic [7:0][15:0] wdata,
  output logic             drop
);

  logic           second;
  logic [7:0][7:0] first;

  always_ff @(posedge rd_clk or negedge rd_rst_n) begin
    if (!rd_rst_n) begin
      second <= 1'b0;
      first  <= '0;
      drop   <= 1'b0;
    end else if (word_valid) begin
      drop   <= drop || (second && full);
      second <= !second;
      if (!second)
        first <= rx_word;
    end
  end

  // bits 7:0 of an entry are the older word
  assign wen = word_valid && second;

  for (genvar lane = 0; lane < 8; lane++) begin : g_lane
    assign wdata[lane] = {rx_word[lane], first[lane]};
  end

endmodule
