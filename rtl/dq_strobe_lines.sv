// ----------------------------------------------------------------------------
// dq_strobe_lines.sv: registered interpolator weight and select lines
// ----------------------------------------------------------------------------

module dq_strobe_lines (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  output logic [39:0] lines
);

  // Each line has a true and a complement bit, in the interpolator's port
  // order: weight0, weight1, thermometer1 to thermometer15, weight6,
  // select_a, select_b.
  localparam int PAIRS = 20;

  // Odd quadrants run the weight backwards, because side B then carries
  // the earlier phase, so code w still puts w/64 on the later phase.
  // weight6 steers the 64th unit, which stays on the earlier phase.
  function automatic logic [2*PAIRS-1:0] decode(logic [7:0] value);
    logic [5:0]       weight;
    logic [PAIRS-1:0] level;
    weight    = value[5:0] ^ {6{value[6]}};
    level[0]  = weight[0];
    level[1]  = weight[1];
    for (int k = 1; k < 16; k++)
      level[k + 1] = weight[5:2] >= 4'(k);
    level[17] = value[6];
    level[18] = value[7] ^ value[6];
    level[19] = value[7];
    for (int k = 0; k < PAIRS; k++) begin
      decode[2 * k]     = level[k];
      decode[2 * k + 1] = !level[k];
    end
  endfunction

  // both rails from flops, so they move on the same clk edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lines <= decode(8'd0);
    else
      lines <= decode(code);
  end

endmodule
