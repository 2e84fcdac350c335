// ----------------------------------------------------------------------------
// strobe_lines_tb.sv: every strobe code through the registered decoder
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module strobe_lines_tb;

  logic        clk, rst_n;
  logic [7:0]  code;
  logic [39:0] lines;

  dq_strobe_lines dut (.*);

  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
    code  = 8'd77;
    #100;
    $display("reset %b", lines);
    rst_n = 1'b1;
    #100;

    // each code is shown before and after the clk edge that takes it
    for (int c = 0; c < 256; c++) begin
      code = 8'(c);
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
