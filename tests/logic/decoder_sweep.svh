// ----------------------------------------------------------------------------
// decoder_sweep.svh: reset and code sweep of a registered line decoder
// ----------------------------------------------------------------------------

// The including testbench declares clk, rst_n, code, lines, CODE_IN_RESET,
// FIRST_CODE and LAST_CODE. Icarus looks for includes only on its -I path,
// so testbenches that use this file are compiled with its folder there.

initial begin
  clk   = 1'b0;
  rst_n = 1'b0;
  code  = CODE_IN_RESET;
  #100;
  $display("reset %b", lines);
  rst_n = 1'b1;
  #100;

  // each code is shown before and after the clk edge that takes it
  for (int c = FIRST_CODE; c <= LAST_CODE; c++) begin
    code = $bits(code)'(c);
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
