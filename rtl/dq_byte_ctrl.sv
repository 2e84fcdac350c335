// ----------------------------------------------------------------------------
// dq_byte_ctrl.sv: training logic, checker and registers of one byte
// ----------------------------------------------------------------------------

module dq_byte_ctrl (
  input  logic             clk,
  input  logic             rst_n,

  // read path
  input  logic             rd_clk,
  input  logic [7:0][7:0]  rx_word,
  input  logic             word_valid,
  output logic             rd_gate,
  output logic             rx_rst,

  // write path
  input  logic             wr_clk,
  output logic [7:0][7:0]  tx_word,

  // codes
  output logic [7:0]       strobe_code,
  output logic [39:0]      strobe_lines,
  output logic [6:0]       vref_code,
  output logic [7:0][4:0]  tap_code,
  output logic [6:0]       dcc_code,
  output logic [11:0]      dcc_lines,
  output logic [4:0]       pu_code,
  output logic [4:0]       pd_code,
  output logic [4:0]       odt_code,

  // register port
  input  logic [5:0]       reg_addr,
  input  logic [15:0]      reg_wdata,
  input  logic             reg_wr,
  output logic [15:0]      reg_rdata,

  // bench DRAM pattern, status and aligned read data
  output logic             rd_pattern,
  output logic             busy,
  output logic             done,
  output logic [7:0][15:0] rd_data,
  output logic [7:0]       rd_valid
);

  // --------------------------------------------------------------------------
  // Register addresses
  // --------------------------------------------------------------------------
  localparam logic [5:0] CTRL         = 6'h00;
  localparam logic [5:0] STATUS       = 6'h01;
  localparam logic [5:0] FLAGS        = 6'h02;
  localparam logic [5:0] PASS         = 6'h03;
  localparam logic [5:0] VREF_START   = 6'h04;
  localparam logic [5:0] VREF_WAIT    = 6'h05;
  localparam logic [5:0] READ_TIMEOUT = 6'h06;
  localparam logic [5:0] DRIVE        = 6'h07;
  localparam logic [5:0] STEP_LIMIT   = 6'h08;
  localparam logic [5:0] CHECKS       = 6'h0d;
  localparam logic [5:0] STROBE       = 6'h0e;
  localparam logic [5:0] VREF         = 6'h0f;
  localparam logic [5:0] TAP          = 6'h10;
  localparam logic [5:0] ERRORS       = 6'h18;
  localparam logic [5:0] ROTATION     = 6'h20;
  localparam logic [5:0] CYCLES       = 6'h28;
  localparam logic [5:0] CENTRE       = 6'h34;
  localparam logic [5:0] TAP_START    = 6'h35;
  localparam logic [5:0] DCC          = 6'h36;

  localparam logic [2:0] TAP_GROUP      = TAP[5:3];
  localparam logic [2:0] ERRORS_GROUP   = ERRORS[5:3];
  localparam logic [2:0] ROTATION_GROUP = ROTATION[5:3];

  logic rst_clk_n, rst_wr_n, rd_rst_n;

  dq_reset_sync reset_clk (.clk(clk),    .rst_n(rst_n), .rst_n_sync(rst_clk_n));
  dq_reset_sync reset_wr  (.clk(wr_clk), .rst_n(rst_n), .rst_n_sync(rst_wr_n));

  // the read clock runs only inside a burst, so its domain is held in
  // reset by rx_rst, which is released with the gate closed
  assign rd_rst_n = !rx_rst;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------
  logic [6:0]       vref_start;
  logic [15:0]      vref_wait;
  logic [7:0]       read_timeout;
  logic [4:0][7:0]  step_limit;
  logic             tx_enable;
  logic             train_start, read_start, read_pattern;
  logic             write_strobe, write_vref;
  logic [7:0]       write_tap, write_rotation;

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n) begin
      vref_start    <= 7'd50;
      vref_wait     <= 16'd32;
      read_timeout  <= 8'd48;
      pu_code       <= 5'd16;
      pd_code       <= 5'd16;
      odt_code      <= 5'd16;
      dcc_code      <= 7'd0;
      step_limit[0] <= 8'd32;
      step_limit[1] <= 8'd8;
      step_limit[2] <= 8'd255;
      step_limit[3] <= 8'd8;
      step_limit[4] <= 8'd1;
      tx_enable     <= 1'b0;
      train_start   <= 1'b0;
      read_start    <= 1'b0;
      read_pattern  <= 1'b0;
    end else begin
      train_start <= 1'b0;
      read_start  <= 1'b0;
      if (reg_wr) begin
        case (reg_addr)
          CTRL: begin
            train_start  <= reg_wdata[0];
            read_start   <= reg_wdata[1];
            read_pattern <= reg_wdata[2];
            tx_enable    <= reg_wdata[3];
          end
          VREF_START:   vref_start   <= reg_wdata[6:0];
          VREF_WAIT:    vref_wait    <= reg_wdata;
          READ_TIMEOUT: read_timeout <= reg_wdata[7:0];
          DRIVE: begin
            pu_code  <= reg_wdata[4:0];
            pd_code  <= reg_wdata[9:5];
            odt_code <= reg_wdata[14:10];
          end
          DCC: if (!busy) dcc_code <= reg_wdata[6:0];
          default: begin
            for (int s = 0; s < 5; s++)
              if (reg_addr == STEP_LIMIT + 6'(s))
                step_limit[s] <= reg_wdata[7:0];
          end
        endcase
      end
    end
  end

  assign write_strobe = reg_wr && reg_addr == STROBE;
  assign write_vref   = reg_wr && reg_addr == VREF;

  for (genvar b = 0; b < 8; b++) begin : g_write
    assign write_tap[b]      = reg_wr && reg_addr == TAP + 6'(b);
    assign write_rotation[b] = reg_wr && reg_addr == ROTATION + 6'(b);
  end

  // --------------------------------------------------------------------------
  // Read FIFO, rd_clk to clk
  // --------------------------------------------------------------------------
  logic             fifo_wen, fifo_full, fifo_empty, fifo_pop, fifo_clear, fifo_drop;
  logic             drop_seen, overflow;
  logic [7:0][15:0] fifo_wdata, fifo_rdata;

  dq_word_pack pack (
    .rd_clk     (rd_clk),
    .rd_rst_n   (rd_rst_n),
    .rx_word    (rx_word),
    .word_valid (word_valid),
    .full       (fifo_full),
    .wen        (fifo_wen),
    .wdata      (fifo_wdata),
    .drop       (fifo_drop)
  );

  dq_async_fifo #(.WIDTH(128), .ADDR(3)) read_fifo (
    .wclk   (rd_clk),
    .wrst_n (rd_rst_n),
    .wen    (fifo_wen),
    .wdata  (fifo_wdata),
    .wfull  (fifo_full),
    .rclk   (clk),
    .rrst_n (rst_clk_n),
    .rclear (fifo_clear),
    .ren    (fifo_pop),
    .rdata  (fifo_rdata),
    .rempty (fifo_empty)
  );

  dq_sync sync_drop (.clk(clk), .rst_n(rst_clk_n), .d(fifo_drop), .q(drop_seen));

  // --------------------------------------------------------------------------
  // Read checks and sequencer
  // --------------------------------------------------------------------------
  logic            check_start, check_busy, check_done, check_timed_out, rd_fixed;
  logic [7:0]      check_pass, check_synced;
  logic [7:0][7:0] check_pos, check_errors;
  logic [7:0][6:0] check_compared;
  logic [7:0][4:0] rotation;
  logic            training, cal_fail;
  logic [7:0]      flags, centre1;
  logic [4:0]      step_timeout;
  logic [2:0]      step;
  logic [6:0]      vref1;
  logic [7:0][1:0] tap_start;
  logic [15:0]     checks;
  logic [3:0][23:0] step_end;
  logic [23:0]      total;

  dq_read read (
    .clk          (clk),
    .rst_n        (rst_clk_n),
    .start        (check_start),
    .patterned    (rd_pattern),
    .fixed        (rd_fixed),
    .vref_code    (vref_code),
    .vref_wait    (vref_wait),
    .read_timeout (read_timeout),
    .rotation     (rotation),
    .busy         (check_busy),
    .done         (check_done),
    .pass         (check_pass),
    .synced       (check_synced),
    .sync_pos     (check_pos),
    .errors       (check_errors),
    .compared     (check_compared),
    .timed_out    (check_timed_out),
    .rd_gate      (rd_gate),
    .rx_rst       (rx_rst),
    .fifo_empty   (fifo_empty),
    .fifo_data    (fifo_rdata),
    .fifo_pop     (fifo_pop),
    .fifo_clear   (fifo_clear),
    .rd_data      (rd_data),
    .rd_valid     (rd_valid)
  );

  dq_train train (
    .clk            (clk),
    .rst_n          (rst_clk_n),
    .train_start    (train_start),
    .read_start     (read_start),
    .read_pattern   (read_pattern),
    .write_strobe   (write_strobe),
    .write_vref     (write_vref),
    .write_tap      (write_tap),
    .write_rotation (write_rotation),
    .write_data     (reg_wdata[7:0]),
    .vref_start     (vref_start),
    .step_limit     (step_limit),
    .check_start    (check_start),
    .check_done     (check_done),
    .check_pass     (check_pass),
    .check_synced   (check_synced),
    .check_pos      (check_pos),
    .strobe_code    (strobe_code),
    .vref_code      (vref_code),
    .tap_code       (tap_code),
    .rotation       (rotation),
    .rd_pattern     (rd_pattern),
    .rd_fixed       (rd_fixed),
    .busy           (training),
    .done           (done),
    .cal_fail       (cal_fail),
    .flags          (flags),
    .step_timeout   (step_timeout),
    .step           (step),
    .centre1        (centre1),
    .vref1          (vref1),
    .tap_start      (tap_start),
    .checks         (checks),
    .step_end       (step_end),
    .total          (total)
  );

  assign busy = training || check_busy;

  // the interpolator's lines follow strobe_code one clk later, while the
  // read sequencer still holds the gate closed
  dq_strobe_lines strobe_decode (
    .clk   (clk),
    .rst_n (rst_clk_n),
    .code  (strobe_code),
    .lines (strobe_lines)
  );

  // the trim bank lines likewise follow dcc_code one clk later
  dq_trim_lines trim_decode (
    .clk   (clk),
    .rst_n (rst_clk_n),
    .code  (dcc_code),
    .lines (dcc_lines)
  );

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n)
      overflow <= 1'b0;
    else if (train_start)
      overflow <= 1'b0;
    else if (drop_seen)
      overflow <= 1'b1;
  end

  // --------------------------------------------------------------------------
  // Write path
  // --------------------------------------------------------------------------
  dq_prbs_tx prbs_tx (
    .clk      (clk),
    .rst_n    (rst_clk_n),
    .enable   (tx_enable),
    .wr_clk   (wr_clk),
    .wr_rst_n (rst_wr_n),
    .tx_word  (tx_word)
  );

  // --------------------------------------------------------------------------
  // Register read, one clk of latency
  // --------------------------------------------------------------------------
  logic [15:0] read_value;

  logic [2:0]  slot;
  logic [23:0] count;
  logic [15:0] count_word;
  logic [5:0]  cycle_slot;
  logic [2:0]  group;

  assign slot  = reg_addr[2:0];
  assign group      = reg_addr[5:3];
  assign cycle_slot = 6'(reg_addr - CYCLES) >> 1;
  assign count      = (cycle_slot == 6'd4) ? total : step_end[cycle_slot[1:0]];
  assign count_word = reg_addr[0] ? {8'd0, count[23:16]} : count[15:0];

  always_comb begin
    read_value = 16'd0;
    case (reg_addr)
      CTRL:         read_value = {12'd0, tx_enable, 3'd0};
      STATUS:       read_value = {3'd0, step_timeout, step, check_timed_out, overflow,
                                  cal_fail, done, busy};
      FLAGS:        read_value = {8'd0, flags};
      PASS:         read_value = {check_synced, check_pass};
      VREF_START:   read_value = {9'd0, vref_start};
      VREF_WAIT:    read_value = vref_wait;
      READ_TIMEOUT: read_value = {8'd0, read_timeout};
      DRIVE:        read_value = {1'b0, odt_code, pd_code, pu_code};
      CHECKS:       read_value = checks;
      STROBE:       read_value = {8'd0, strobe_code};
      VREF:         read_value = {9'd0, vref_code};
      CENTRE:       read_value = {1'b0, vref1, centre1};
      TAP_START:    read_value = tap_start;
      DCC:          read_value = {9'd0, dcc_code};
      default: begin
        if (group == TAP_GROUP)
          read_value = {11'd0, tap_code[slot]};
        else if (group == ERRORS_GROUP)
          read_value = {1'b0, check_compared[slot], check_errors[slot]};
        else if (group == ROTATION_GROUP)
          read_value = {check_pos[slot], 3'd0, rotation[slot]};
        else if (reg_addr >= STEP_LIMIT && reg_addr < CHECKS)
          read_value = {8'd0, step_limit[slot]};
        else if (reg_addr >= CYCLES && reg_addr < CYCLES + 6'd10)
          read_value = count_word;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;
  end

endmodule
