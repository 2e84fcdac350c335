// ----------------------------------------------------------------------------
// dq_prbs_tx.sv: PRBS7 write words, carried from clk to wr_clk
// ----------------------------------------------------------------------------

module dq_prbs_tx (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            enable,
  input  logic            wr_clk,
  input  logic            wr_rst_n,
  output logic [7:0][7:0] tx_word
);

  logic [6:0]  history;
  logic [15:0] chunk, entry;
  logic        full, empty, push, pop, second;
  logic [7:0]  held, word;

  // x^7 + x^6 + 1: b[n] = b[n-7] ^ b[n-6], sixteen bits a clock
  function automatic logic [15:0] extend(input logic [6:0] last);
    logic [22:0] bits;
    bits[6:0] = last;
    for (int i = 0; i < 16; i++)
      bits[i + 7] = bits[i] ^ bits[i + 1];
    return bits[22:7];
  endfunction

  assign chunk = extend(history);

  assign push = enable && !full;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      history <= 7'h7f;
    else if (push)
      history <= chunk[15:9];
  end

  dq_async_fifo #(.WIDTH(16), .ADDR(3)) fifo (
    .wclk   (clk),
    .wrst_n (rst_n),
    .wen    (push),
    .wdata  (chunk),
    .wfull  (full),
    .rclk   (wr_clk),
    .rrst_n (wr_rst_n),
    .rclear (1'b0),
    .ren    (pop),
    .rdata  (entry),
    .rempty (empty)
  );

  // two 8-bit words an entry, older half first
  assign pop = !second && !empty;

  always_ff @(posedge wr_clk or negedge wr_rst_n) begin
    if (!wr_rst_n) begin
      second <= 1'b0;
      held   <= '0;
      word   <= '0;
    end else if (second) begin
      word   <= held;
      second <= 1'b0;
    end else if (pop) begin
      word   <= entry[7:0];
      held   <= entry[15:8];
      second <= 1'b1;
    end else begin
      word <= '0;
    end
  end

  assign tx_word = {8{word}};

endmodule
