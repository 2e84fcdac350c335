// ----------------------------------------------------------------------------
// dq_async_fifo.sv: dual-clock FIFO with Gray-coded pointers
// ----------------------------------------------------------------------------

module dq_async_fifo #(
  parameter int WIDTH = 16,
  parameter int ADDR  = 3
) (
  input  logic             wclk,
  input  logic             wrst_n,
  input  logic             wen,
  input  logic [WIDTH-1:0] wdata,
  output logic             wfull,

  input  logic             rclk,
  input  logic             rrst_n,
  input  logic             rclear,
  input  logic             ren,
  output logic [WIDTH-1:0] rdata,
  output logic             rempty
);

  localparam int DEPTH = 1 << ADDR;

  logic [WIDTH-1:0] mem [DEPTH];

  logic [ADDR:0] wbin, wgray, wbin_next, wgray_next;
  logic [ADDR:0] rbin, rgray, rbin_next, rgray_next;
  logic [ADDR:0] rgray_w, wgray_r;

  // write side
  assign wbin_next  = wbin + {{ADDR{1'b0}}, 1'b1};
  assign wgray_next = wbin_next ^ (wbin_next >> 1);
  assign wfull      = (wgray == {~rgray_w[ADDR:ADDR-1], rgray_w[ADDR-2:0]});

  always_ff @(posedge wclk) begin
    if (wen && !wfull)
      mem[wbin[ADDR-1:0]] <= wdata;
  end

  always_ff @(posedge wclk or negedge wrst_n) begin
    if (!wrst_n) begin
      wbin  <= '0;
      wgray <= '0;
    end else begin
      if (wen && !wfull) begin
        wbin  <= wbin_next;
        wgray <= wgray_next;
      end
    end
  end

  dq_sync #(.WIDTH(ADDR + 1)) sync_rgray (
    .clk   (wclk),
    .rst_n (wrst_n),
    .d     (rgray),
    .q     (rgray_w)
  );

  // read side
  assign rbin_next  = rbin + {{ADDR{1'b0}}, 1'b1};
  assign rgray_next = rbin_next ^ (rbin_next >> 1);
  assign rempty     = (rgray == wgray_r);
  assign rdata      = mem[rbin[ADDR-1:0]];

  // rclear may only be used while the write side is held in reset, so
  // both pointers restart from zero together
  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      rbin  <= '0;
      rgray <= '0;
    end else if (rclear) begin
      rbin  <= '0;
      rgray <= '0;
    end else if (ren && !rempty) begin
      rbin  <= rbin_next;
      rgray <= rgray_next;
    end
  end

  dq_sync #(.WIDTH(ADDR + 1)) sync_wgray (
    .clk   (rclk),
    .rst_n (rrst_n),
    .d     (wgray),
    .q     (wgray_r)
  );

endmodule
