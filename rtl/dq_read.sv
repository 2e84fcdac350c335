// ----------------------------------------------------------------------------
// dq_read.sv: one read check, from gate opening to pass vector
// ----------------------------------------------------------------------------

module dq_read (
  input  logic             clk,
  input  logic             rst_n,

  // request
  input  logic             start,
  input  logic             patterned,
  input  logic             fixed,
  input  logic [6:0]       vref_code,
  input  logic [15:0]      vref_wait,
  input  logic [7:0]       read_timeout,
  input  logic [7:0][4:0]  rotation,
  output logic             busy,
  output logic             done,

  // result
  output logic [7:0]       pass,
  output logic [7:0]       synced,
  output logic [7:0][7:0]  sync_pos,
  output logic [7:0][7:0]  errors,
  output logic [7:0][6:0]  compared,
  output logic             timed_out,

  // PHY
  output logic             rd_gate,
  output logic             rx_rst,

  // read FIFO
  input  logic             fifo_empty,
  input  logic [7:0][15:0] fifo_data,
  output logic             fifo_pop,
  output logic             fifo_clear,

  // aligned read data
  output logic [7:0][15:0] rd_data,
  output logic [7:0]       rd_valid
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] OPEN   = 3'd2;
  localparam logic [2:0] CLOSE  = 3'd3;
  localparam logic [2:0] RESULT = 3'd4;

  localparam logic [3:0]  CHUNKS     = 4'd10;
  localparam logic [15:0] TAP_SETTLE = 16'd1;
  localparam logic [15:0] GUARD      = 16'd2;

  logic [2:0]       state;
  logic [15:0]      timer;
  logic [3:0]       chunks;
  logic [6:0]       last_vref;
  logic             vref_known, pattern_read, fixed_read, last_chunk;

  assign fifo_pop   = (state == OPEN) && !fifo_empty;
  assign last_chunk = fifo_pop && chunks == CHUNKS - 4'd1;

  for (genvar lane = 0; lane < 8; lane++) begin : g_lane
    dq_lane_check check (
      .clk          (clk),
      .rst_n        (rst_n),
      .clear        (state == SETTLE),
      .load         (fifo_pop),
      .index        (chunks),
      .chunk        (fifo_data[lane]),
      .fixed        (fixed_read),
      .rotation     (rotation[lane]),
      .patterned    (pattern_read),
      .synced       (synced[lane]),
      .sync_pos     (sync_pos[lane]),
      .errors       (errors[lane]),
      .word         (rd_data[lane]),
      .valid        (rd_valid[lane]),
      .pass         (pass[lane]),
      .compared     (compared[lane])
    );
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      chunks       <= '0;
      last_vref    <= '0;
      vref_known   <= 1'b0;
      pattern_read <= 1'b0;
      fixed_read   <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      timed_out    <= 1'b0;
      rd_gate      <= 1'b0;
      rx_rst       <= 1'b1;
      fifo_clear   <= 1'b1;
    end else begin
      done <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            busy         <= 1'b1;
            pattern_read <= patterned;
            fixed_read   <= fixed;
            timer        <= (vref_known && vref_code == last_vref) ? TAP_SETTLE : vref_wait;
            last_vref    <= vref_code;
            vref_known   <= 1'b1;
            state        <= SETTLE;
          end
        end

        // codes settle with the gate closed
        SETTLE: begin
          chunks <= '0;
          if (timer != 16'd0) begin
            timer <= timer - 16'd1;
          end else begin
            rd_gate    <= 1'b1;
            rx_rst     <= 1'b0;
            fifo_clear <= 1'b0;
            timed_out  <= 1'b0;
            state      <= OPEN;
          end
        end

        OPEN: begin
          timer <= timer + 16'd1;
          if (fifo_pop)
            chunks <= chunks + 4'd1;
          if (last_chunk || timer >= {8'd0, read_timeout}) begin
            timed_out  <= !last_chunk;
            rd_gate    <= 1'b0;
            rx_rst     <= 1'b1;
            fifo_clear <= 1'b1;
            timer      <= '0;
            state      <= CLOSE;
          end
        end

        // write side held in reset while the read pointer clears
        CLOSE: begin
          timer <= timer + 16'd1;
          if (timer >= GUARD)
            state <= RESULT;
        end

        // the lanes hold their results until the next check clears them
        default: begin
          busy     <= 1'b0;
          done     <= 1'b1;
          state    <= IDLE;
        end
      endcase
    end
  end

endmodule
