// ----------------------------------------------------------------------------
// trim_lines_tb.sv: every dcc_code through the registered bank decoder
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module trim_lines_tb;

  logic        clk, rst_n;
  logic [6:0]  code;
  logic [11:0] lines;

  dq_trim_lines dut (.*);

  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
    code  = 7'd45;
    #100;
    $display("reset %b", lines);
    rst_n = 1'b1;
    #100;

    // each code is shown before and after the clk edge that takes it
    for (int c = -64; c < 64; c++) begin
      code = 7'(c);
      #100;
      $display("before %0d %b", c, lines);
      clk = 1'b1;
      #100;
      $display("after %0d %b", c, lines);
      clk = 1'b0;
      #100;
    end
    $finish;
  end

endmodule
