// ----------------------------------------------------------------------------
// dq_trim_lines.sv: registered duty-cycle trim bank lines
// ----------------------------------------------------------------------------

module dq_trim_lines (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [6:0]  code,
  output logic [11:0] lines
);

  // lines[5:0] load the clk_a bank (negative codes), lines[11:6] the clk_b
  // bank (positive codes), one line a binary weight. -64 has no magnitude
  // in six bits, so it loads as -63.
  function automatic logic [11:0] decode(logic [6:0] value);
    logic [6:0] magnitude;
    magnitude = value[6] ? 7'(-value) : value;
    if (magnitude[6])
      magnitude = 7'd63;
    decode = value[6] ? {6'd0, magnitude[5:0]} : {magnitude[5:0], 6'd0};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lines <= '0;
    else
      lines <= decode(code);
  end

endmodule
