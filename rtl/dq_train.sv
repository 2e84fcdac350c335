// ----------------------------------------------------------------------------
// dq_train.sv: strobe, Vref, DFE weight and rotation sequencer
// ----------------------------------------------------------------------------

module dq_train (
  input  logic             clk,
  input  logic             rst_n,

  // commands and register writes
  input  logic             train_start,
  input  logic             read_start,
  input  logic             read_pattern,
  input  logic             write_strobe,
  input  logic             write_vref,
  input  logic [7:0]       write_tap,
  input  logic [7:0]       write_rotation,
  input  logic [7:0]       write_data,

  // settings
  input  logic [6:0]       vref_start,
  input  logic [4:0][7:0]  step_limit,

  // read engine
  output logic             check_start,
  input  logic             check_done,
  input  logic [7:0]       check_pass,
  input  logic [7:0]       check_synced,
  input  logic [7:0][7:0]  check_pos,

  // codes
  output logic [7:0]       strobe_code,
  output logic [6:0]       vref_code,
  output logic [7:0][4:0]  tap_code,
  output logic [7:0][4:0]  rotation,
  output logic             rd_pattern,
  output logic             rd_fixed,

  // status
  output logic             busy,
  output logic             done,
  output logic             cal_fail,
  output logic [7:0]       flags,
  output logic [4:0]       step_timeout,
  output logic [2:0]       step,
  output logic [7:0]       centre1,
  output logic [6:0]       vref1,
  output logic [7:0][1:0]  tap_start,
  output logic [15:0]      checks,
  output logic [3:0][23:0] step_end,
  output logic [23:0]      total
);

  // --------------------------------------------------------------------------
  // States
  // --------------------------------------------------------------------------
  localparam logic [5:0] IDLE         = 6'd0;
  localparam logic [5:0] WAIT         = 6'd1;
  localparam logic [5:0] READ_DONE    = 6'd2;
  localparam logic [5:0] S1_SET       = 6'd3;
  localparam logic [5:0] S1_GOT       = 6'd4;
  localparam logic [5:0] S1_END       = 6'd5;
  localparam logic [5:0] S1_CLOSE     = 6'd6;
  localparam logic [5:0] S1_LEFT      = 6'd7;
  localparam logic [5:0] S1_RIGHT     = 6'd8;
  localparam logic [5:0] BISECT       = 6'd9;
  localparam logic [5:0] BISECT_GOT   = 6'd10;
  localparam logic [5:0] VSCAN        = 6'd11;
  localparam logic [5:0] VS_FIRST     = 6'd12;
  localparam logic [5:0] VS_UP        = 6'd13;
  localparam logic [5:0] VS_UP_GOT    = 6'd14;
  localparam logic [5:0] VS_DOWN      = 6'd15;
  localparam logic [5:0] VS_DOWN_GOT  = 6'd16;
  localparam logic [5:0] S2_INIT      = 6'd17;
  localparam logic [5:0] S2_END       = 6'd18;
  localparam logic [5:0] S3_INIT      = 6'd19;
  localparam logic [5:0] S3_LEVEL     = 6'd20;
  localparam logic [5:0] S3_OPEN      = 6'd21;
  localparam logic [5:0] S3_LA        = 6'd22;
  localparam logic [5:0] S3_LA_GOT    = 6'd23;
  localparam logic [5:0] S3_LB        = 6'd24;
  localparam logic [5:0] S3_LB_GOT    = 6'd25;
  localparam logic [5:0] S3_RA        = 6'd26;
  localparam logic [5:0] S3_RA_GOT    = 6'd27;
  localparam logic [5:0] S3_RB        = 6'd28;
  localparam logic [5:0] S3_RB_GOT    = 6'd29;
  localparam logic [5:0] S3_ACC       = 6'd30;
  localparam logic [5:0] S3_RULE      = 6'd31;
  localparam logic [5:0] S3_NEXT      = 6'd32;
  localparam logic [5:0] S3_END       = 6'd33;
  localparam logic [5:0] S4_INIT      = 6'd34;
  localparam logic [5:0] S4_FIRST     = 6'd35;
  localparam logic [5:0] S4_LOUT      = 6'd36;
  localparam logic [5:0] S4_LOUT_GOT  = 6'd37;
  localparam logic [5:0] S4_LEFT      = 6'd38;
  localparam logic [5:0] S4_ROUT_INIT = 6'd39;
  localparam logic [5:0] S4_ROUT      = 6'd40;
  localparam logic [5:0] S4_ROUT_GOT  = 6'd41;
  localparam logic [5:0] S4_RIGHT     = 6'd42;
  localparam logic [5:0] S4_CENTRE    = 6'd43;
  localparam logic [5:0] S4_VDONE     = 6'd44;
  localparam logic [5:0] S5_INIT      = 6'd45;
  localparam logic [5:0] S5_FIND      = 6'd46;
  localparam logic [5:0] S5_VERIFY    = 6'd47;
  localparam logic [5:0] FAIL         = 6'd48;
  localparam logic [5:0] FINISH       = 6'd49;
  localparam logic [5:0] S1_SCAN      = 6'd50;
  localparam logic [5:0] S3_WIDTH     = 6'd51;

  localparam logic [7:0] COARSE_STEP = 8'd8;
  localparam logic [7:0] RECENTRE    = 8'd64;
  localparam logic [6:0] VREF_OFFSET = 7'd10;
  localparam logic [7:0] EDGE_LIMIT  = 8'd119;
  localparam logic [6:0] WIDTH_MAX   = 7'd127;

  logic [5:0] state, ret, sub_ret;
  logic       training;

  // step 1: coarse sweeps, then every run near the longest refined
  logic [1:0]  retry;
  logic [4:0]  index, fail_index;
  logic [7:0]  need;
  logic        final_sweep, coarse_pass, head_open, picked;
  logic [5:0]  head_len, run_len, long_len;
  logic [4:0]  run_start;
  logic [31:0] coarse_map;
  logic [7:0]  left, right, run_left, run_span, kept_span;
  logic        run_kept;

  // bisection and Vref scan
  logic [7:0] bisect_pass, bisect_fail, bisect_mid, bisect_gap;
  logic [6:0] vref_base, vref_low, vref_high;
  logic       vref_found;

  // step 3, edge walks for all bits at once
  logic [4:0]      weight;
  logic [1:0]      level;
  logic [2:0]      slot;
  logic [7:0]      open, failed, armed, found, stopped, active;
  logic [7:0]      failed_next, found_next, newly;
  logic            walk_seen;
  logic [7:0]      pointer, walk_low, walk_high, low_next, high_next, right_cap;
  logic [2:0]      stride;
  logic [2:0][7:0] track_left, track_right;
  logic [6:0]      level_vref;
  logic            left_limit, right_limit, left_reached, right_reached;
  logic            out_done, left_stop, right_stop, right_capped;
  logic [7:0][7:0] edge_low, edge_high;

  // step 3, figure and scan rule of one bit a clk
  logic [6:0] now_min [8];
  logic [6:0] best_min [8];
  logic [8:0] now_sum [8];
  logic [8:0] best_sum [8];
  logic [4:0] now_start [8];
  logic [4:0] best_start [8];
  logic [4:0] best_end [8];
  logic [1:0] misses [8];
  logic [7:0] run_open;
  logic [7:0][6:0] widths;
  logic [6:0]      width;
  logic [15:0] figure, best;
  logic [4:0] trained;
  logic       longer;

  // step 5
  logic [7:0] late;

  // time-outs
  logic [23:0] step_begin;
  logic [13:0] step_count;
  logic        over_limit, over_seen;
  logic [2:0]  over_step;
  logic        expired;

  logic composite_pass;

  assign composite_pass = &(check_pass | flags);
  assign coarse_pass    = final_sweep ? composite_pass : &check_pass;
  assign active         = ~flags & ~stopped;
  assign busy           = training;

  // a refined run replaces the kept one when longer, or as long and
  // starting at a lower code
  assign run_span  = bisect_pass - run_left;
  assign kept_span = right - left;
  assign run_kept  = !picked || run_span > kept_span
                  || (run_span == kept_span && run_left < left);

  assign bisect_gap = bisect_fail - bisect_pass;
  assign bisect_mid = bisect_pass + {bisect_gap[7], bisect_gap[7:1]};

  always_comb begin
    case (level)
      2'd1:    level_vref = (vref1 >= VREF_OFFSET) ? vref1 - VREF_OFFSET : 7'd0;
      2'd2:    level_vref = (vref1 <= 7'd127 - VREF_OFFSET) ? vref1 + VREF_OFFSET : 7'd127;
      default: level_vref = vref1;
    endcase
  end

  // edge walks: out from the last weight's outermost edge, in steps of 1,
  // 2 and then 4 codes, until every open bit has failed somewhere, then in
  // one code at a time. A bit's edge is its first pass after its last fail
  // on the way in, so a window 1 UI away is never taken for its own; the
  // centre passed, so a walk in ends there. A bit that passes out to 126
  // codes beyond the innermost left edge is at the width limit, so the
  // walk out to the right stops there.
  assign failed_next   = failed | (open & ~check_pass);
  assign newly         = open & armed & ~found & check_pass;
  assign found_next    = (found & check_pass) | newly;
  assign left_limit    = $signed(pointer) <= -$signed(EDGE_LIMIT);
  assign right_limit   = $signed(pointer) >= $signed(EDGE_LIMIT);
  assign right_capped  = right_limit || $signed(pointer) >= $signed(right_cap);
  assign left_reached  = !pointer[7];
  assign right_reached = $signed(pointer) <= 8'sd0;
  assign out_done      = failed_next == open;
  assign left_stop     = found_next == open || left_reached;
  assign right_stop    = found_next == open || right_reached;

  // outermost edges of the open bits, gathered a bit a clk
  assign low_next  = (open[slot] && (!walk_seen || $signed(edge_low[slot]) < $signed(walk_low)))
                   ? edge_low[slot] : walk_low;
  assign high_next = (open[slot] && (!walk_seen || $signed(edge_high[slot]) > $signed(walk_high)))
                   ? edge_high[slot] : walk_high;

  // width of the bit in this slot, in passing strobe codes
  assign width   = widths[slot];
  assign figure  = {now_min[slot], now_sum[slot]};
  assign best    = {best_min[slot], best_sum[slot]};
  assign trained = 5'((6'(best_start[slot]) + 6'(best_end[slot])) >> 1);
  assign longer  = weight - now_start[slot] > best_end[slot] - best_start[slot];

  // step time-out in units of 1024 clk, from the clk count at the end of
  // the step before. The compare is registered with the step it was made
  // for, because the subtract and compare alone fill the clk period at the
  // slow library corner; a result never carries into the next step.
  assign step_begin  = (step >= 3'd2 && step <= 3'd5) ? step_end[step - 3'd2] : 24'd0;
  assign step_count  = 14'((total - step_begin) >> 10);
  assign over_limit  = step >= 3'd1 && step <= 3'd5
                    && step_count >= {6'd0, step_limit[step - 3'd1]};
  assign expired     = over_seen && over_step == step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      over_seen <= 1'b0;
      over_step <= '0;
    end else begin
      over_seen <= over_limit;
      over_step <= step;
    end
  end

  // --------------------------------------------------------------------------
  // Per-bit codes and eye edges
  // --------------------------------------------------------------------------
  for (genvar b = 0; b < 8; b++) begin : g_bit
    logic [4:0] tap, turn;
    logic [1:0] start_tap;
    logic [7:0] low, high, span;
    logic [6:0] held_width;

    assign tap_code[b]  = tap;
    assign rotation[b]  = turn;
    assign tap_start[b] = start_tap;
    assign edge_low[b]  = low;
    assign edge_high[b] = high;
    assign late[b]      = check_pos[b] >= 8'd32;
    assign widths[b]    = held_width;
    assign span         = high - low + 8'd1;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        tap        <= '0;
        turn       <= '0;
        start_tap  <= '0;
        low        <= '0;
        high       <= '0;
        held_width <= '0;
      end else begin
        // Widths are held a clk before the figure reads them, because edge
        // subtract, slot select and accumulate together exceed the clk
        // period at the slow library corner; S3_WIDTH waits for them.
        held_width <= !open[b] ? 7'd0 : span[7] ? WIDTH_MAX : span[6:0];

        case (state)
          IDLE: begin
            if (train_start) begin
              start_tap <= '0;
            end else if (!read_start) begin
              if (write_tap[b])
                tap <= write_data[4:0];
              if (write_rotation[b])
                turn <= write_data[4:0];
            end
          end
          S1_SET:    tap <= (need[b] && !final_sweep) ? {retry, 3'b000} : {start_tap, 3'b000};
          S1_GOT:    if (!final_sweep && need[b] && check_pass[b]) start_tap <= retry;
          S3_LEVEL:  tap <= weight;
          S3_LA_GOT: if ((out_done || left_limit) && open[b] && !failed_next[b]) low <= pointer;
          S3_LB_GOT: if (newly[b] || (left_stop && open[b] && !found_next[b])) low <= pointer;
          S3_RA_GOT: if ((out_done || right_capped) && open[b] && !failed_next[b]) high <= pointer;
          S3_RB_GOT: if (newly[b] || (right_stop && open[b] && !found_next[b])) high <= pointer;
          S3_END:    if (slot == 3'(b)) tap <= (!flags[b] && best_sum[b] != 9'd0) ? trained : 5'd0;
          S5_FIND:   if (!flags[b] && check_synced[b] && !late[b]) turn <= 5'(check_pos[b]);
          default: begin
          end
        endcase
      end
    end
  end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      ret          <= IDLE;
      sub_ret      <= IDLE;
      training     <= 1'b0;
      check_start  <= 1'b0;
      strobe_code  <= '0;
      vref_code    <= '0;
      rd_pattern   <= 1'b0;
      rd_fixed     <= 1'b0;
      done         <= 1'b0;
      cal_fail     <= 1'b0;
      flags        <= '0;
      step_timeout <= '0;
      step         <= '0;
      centre1      <= '0;
      vref1        <= '0;
      checks       <= '0;
      step_end     <= '0;
      total        <= '0;
      retry        <= '0;
      index        <= '0;
      need         <= '0;
      final_sweep  <= 1'b0;
      head_open    <= 1'b0;
      head_len     <= '0;
      run_len      <= '0;
      run_start    <= '0;
      long_len     <= '0;
      fail_index   <= '0;
      coarse_map   <= '0;
      picked       <= 1'b0;
      left         <= '0;
      right        <= '0;
      run_left     <= '0;
      bisect_pass  <= '0;
      bisect_fail  <= '0;
      vref_base    <= '0;
      vref_low     <= '0;
      vref_high    <= '0;
      vref_found   <= 1'b0;
      weight       <= '0;
      level        <= '0;
      slot         <= '0;
      open         <= '0;
      failed       <= '0;
      armed        <= '0;
      found        <= '0;
      walk_seen    <= 1'b0;
      walk_low     <= '0;
      walk_high    <= '0;
      right_cap    <= '0;
      stride       <= '0;
      stopped      <= '0;
      pointer      <= '0;
      track_left   <= '0;
      track_right  <= '0;
      run_open     <= '0;
      for (int b = 0; b < 8; b++) begin
        now_min[b]    <= '0;
        best_min[b]   <= '0;
        now_sum[b]    <= '0;
        best_sum[b]   <= '0;
        now_start[b]  <= '0;
        best_start[b] <= '0;
        best_end[b]   <= '0;
        misses[b]     <= '0;
      end
    end else begin
      check_start <= 1'b0;

      if (training) begin
        total <= total + 24'd1;
        if (expired)
          step_timeout[step - 3'd1] <= 1'b1;
      end

      case (state)
        // ----------------------------------------------------------------
        // Idle, register writes and single reads
        // ----------------------------------------------------------------
        IDLE: begin
          if (train_start) begin
            training     <= 1'b1;
            done         <= 1'b0;
            cal_fail     <= 1'b0;
            flags        <= '0;
            step_timeout <= '0;
            checks       <= '0;
            step_end     <= '0;
            total        <= '0;
            step         <= 3'd1;
            retry        <= '0;
            index        <= '0;
            need         <= 8'hff;
            final_sweep  <= 1'b0;
            rd_pattern   <= 1'b0;
            rd_fixed     <= 1'b0;
            state        <= S1_SET;
          end else if (read_start) begin
            rd_pattern  <= read_pattern;
            rd_fixed    <= 1'b1;
            check_start <= 1'b1;
            ret         <= READ_DONE;
            state       <= WAIT;
          end else begin
            if (write_strobe)
              strobe_code <= write_data;
            if (write_vref)
              vref_code <= write_data[6:0];
          end
        end

        READ_DONE: begin
          rd_pattern <= 1'b0;
          rd_fixed   <= 1'b0;
          state      <= IDLE;
        end

        WAIT: begin
          if (check_done) begin
            if (training)
              checks <= checks + 16'd1;
            state <= (training && expired) ? FAIL : ret;
          end
        end

        // ----------------------------------------------------------------
        // Step 1: coarse sweeps. The first, at tap 0, finds the bits that
        // pass somewhere; a bit that never passes is swept again at taps 8,
        // 16 and 24 before it is flagged, and then a last sweep at each
        // bit's own tap finds the composite window of the unflagged bits.
        // ----------------------------------------------------------------
        S1_SET: begin
          strobe_code <= {index, 3'b000};
          vref_code   <= vref_start;
          check_start <= 1'b1;
          ret         <= S1_GOT;
          state       <= WAIT;
          if (index == 5'd0) begin
            head_open <= 1'b1;
            head_len  <= '0;
            run_len   <= '0;
            long_len  <= '0;
          end
        end

        S1_GOT: begin
          if (!final_sweep)
            need <= need & ~check_pass;
          coarse_map[index] <= coarse_pass;
          if (coarse_pass) begin
            run_len <= run_len + 6'd1;
            if (run_len == 6'd0)
              run_start <= index;
            if (run_len + 6'd1 > long_len)
              long_len <= run_len + 6'd1;
            if (head_open)
              head_len <= head_len + 6'd1;
          end else begin
            run_len    <= '0;
            head_open  <= 1'b0;
            fail_index <= index;
          end
          index <= index + 5'd1;
          state <= (index == 5'd31) ? S1_END : S1_SET;
        end

        S1_END: begin
          if (final_sweep || (retry == 2'd0 && need == 8'd0)) begin
            state <= S1_CLOSE;
          end else if (need != 8'd0 && retry != 2'd3) begin
            retry <= retry + 2'd1;
            state <= S1_SET;
          end else begin
            flags       <= need;
            final_sweep <= 1'b1;
            state       <= (need == 8'hff) ? FAIL : S1_SET;
          end
        end

        // a run that reaches code 248 continues at code 0
        S1_CLOSE: begin
          if (head_open) begin
            centre1 <= 8'd127;
            left    <= 8'd127;
            right   <= 8'd127;
            state   <= S2_INIT;
          end else if (long_len == 6'd0) begin
            state <= FAIL;
          end else begin
            if (run_len != 6'd0 && head_len != 6'd0 && run_len + head_len > long_len)
              long_len <= run_len + head_len;
            index   <= fail_index + 5'd1;
            run_len <= '0;
            picked  <= 1'b0;
            state   <= S1_SCAN;
          end
        end

        // A coarse run one point short of the longest can still hold the
        // longer window. Every run within one point is refined and the
        // longest refined run kept. The scan starts after a failing point
        // to end a run across the wrap inside it.
        S1_SCAN: begin
          if (coarse_map[index]) begin
            if (run_len == 6'd0)
              run_start <= index;
            run_len <= run_len + 6'd1;
            index   <= index + 5'd1;
          end else if (run_len != 6'd0 && run_len + 6'd1 >= long_len) begin
            bisect_pass <= {run_start, 3'b000};
            bisect_fail <= {run_start, 3'b000} - COARSE_STEP;
            sub_ret     <= S1_LEFT;
            state       <= BISECT;
          end else begin
            run_len <= '0;
            if (index == fail_index)
              state <= S2_INIT;
            else
              index <= index + 5'd1;
          end
        end

        S1_LEFT: begin
          run_left    <= bisect_pass;
          bisect_pass <= {index - 5'd1, 3'b000};
          bisect_fail <= {index, 3'b000};
          sub_ret     <= S1_RIGHT;
          state       <= BISECT;
        end

        S1_RIGHT: begin
          if (run_kept) begin
            left    <= run_left;
            right   <= bisect_pass;
            centre1 <= run_left + (run_span >> 1);
          end
          picked  <= 1'b1;
          run_len <= '0;
          state   <= S1_SCAN;
        end

        // ----------------------------------------------------------------
        // Strobe edge between a passing and a failing code
        // ----------------------------------------------------------------
        BISECT: begin
          if (bisect_gap == 8'd1 || bisect_gap == 8'hff || bisect_gap == 8'd0) begin
            state <= sub_ret;
          end else begin
            strobe_code <= bisect_mid;
            check_start <= 1'b1;
            ret         <= BISECT_GOT;
            state       <= WAIT;
          end
        end

        BISECT_GOT: begin
          if (composite_pass)
            bisect_pass <= strobe_code;
          else
            bisect_fail <= strobe_code;
          state <= BISECT;
        end

        // ----------------------------------------------------------------
        // Vref edges in single steps from vref_base
        // ----------------------------------------------------------------
        VSCAN: begin
          vref_code   <= vref_base;
          check_start <= 1'b1;
          ret         <= VS_FIRST;
          state       <= WAIT;
        end

        VS_FIRST: begin
          vref_found <= composite_pass;
          vref_low   <= vref_base;
          vref_high  <= vref_base;
          state      <= composite_pass ? VS_UP : sub_ret;
        end

        VS_UP: begin
          if (vref_high == 7'd127) begin
            state <= VS_DOWN;
          end else begin
            vref_code   <= vref_high + 7'd1;
            check_start <= 1'b1;
            ret         <= VS_UP_GOT;
            state       <= WAIT;
          end
        end

        VS_UP_GOT: begin
          if (composite_pass) begin
            vref_high <= vref_code;
            state     <= VS_UP;
          end else begin
            state <= VS_DOWN;
          end
        end

        VS_DOWN: begin
          if (vref_low == 7'd0) begin
            state <= sub_ret;
          end else begin
            vref_code   <= vref_low - 7'd1;
            check_start <= 1'b1;
            ret         <= VS_DOWN_GOT;
            state       <= WAIT;
          end
        end

        VS_DOWN_GOT: begin
          if (composite_pass) begin
            vref_low <= vref_code;
            state    <= VS_DOWN;
          end else begin
            state <= sub_ret;
          end
        end

        // ----------------------------------------------------------------
        // Step 2: Vref at the strobe centre
        // ----------------------------------------------------------------
        S2_INIT: begin
          step        <= 3'd2;
          step_end[0] <= total;
          strobe_code <= centre1;
          vref_base   <= vref_start;
          sub_ret     <= S2_END;
          state       <= VSCAN;
        end

        S2_END: begin
          vref1 <= 7'((8'(vref_low) + 8'(vref_high)) >> 1);
          state <= vref_found ? S3_INIT : FAIL;
        end

        // ----------------------------------------------------------------
        // Step 3: DFE weight of every bit, eye edges tracked per Vref level
        // ----------------------------------------------------------------
        S3_INIT: begin
          step        <= 3'd3;
          step_end[1] <= total;
          weight      <= '0;
          level       <= '0;
          stopped     <= '0;
          track_left  <= {3{left - centre1}};
          track_right <= {3{right - centre1}};
          state       <= S3_LEVEL;
        end

        S3_LEVEL: begin
          strobe_code <= centre1;
          vref_code   <= level_vref;
          check_start <= 1'b1;
          ret         <= S3_OPEN;
          state       <= WAIT;
        end

        S3_OPEN: begin
          open      <= check_pass & active;
          failed    <= '0;
          pointer   <= track_left[level] - 8'd1;
          stride    <= 3'd1;
          slot      <= '0;
          walk_seen <= 1'b0;
          state     <= ((check_pass & active) == 8'd0) ? S3_WIDTH : S3_LA;
        end

        S3_LA: begin
          strobe_code <= centre1 + pointer;
          check_start <= 1'b1;
          ret         <= S3_LA_GOT;
          state       <= WAIT;
        end

        S3_LA_GOT: begin
          failed <= failed_next;
          if (out_done || left_limit) begin
            armed   <= open & ~check_pass;
            found   <= open & ~failed_next;
            pointer <= pointer + 8'd1;
            state   <= S3_LB;
          end else begin
            pointer <= pointer - {5'd0, stride};
            stride  <= (stride == 3'd4) ? 3'd4 : stride << 1;
            state   <= S3_LA;
          end
        end

        S3_LB: begin
          strobe_code <= centre1 + pointer;
          check_start <= 1'b1;
          ret         <= S3_LB_GOT;
          state       <= WAIT;
        end

        S3_LB_GOT: begin
          armed <= armed | (open & ~check_pass);
          found <= found_next;
          if (left_stop) begin
            failed    <= '0;
            right_cap <= pointer + 8'd126;
            pointer   <= track_right[level] + 8'd1;
            stride    <= 3'd1;
            state     <= S3_RA;
          end else begin
            pointer <= pointer + 8'd1;
            state   <= S3_LB;
          end
        end

        S3_RA: begin
          strobe_code <= centre1 + pointer;
          check_start <= 1'b1;
          ret         <= S3_RA_GOT;
          state       <= WAIT;
        end

        S3_RA_GOT: begin
          failed <= failed_next;
          if (out_done || right_capped) begin
            armed   <= open & ~check_pass;
            found   <= open & ~failed_next;
            pointer <= pointer - 8'd1;
            state   <= S3_RB;
          end else begin
            pointer <= pointer + {5'd0, stride};
            stride  <= (stride == 3'd4) ? 3'd4 : stride << 1;
            state   <= S3_RA;
          end
        end

        S3_RB: begin
          strobe_code <= centre1 + pointer;
          check_start <= 1'b1;
          ret         <= S3_RB_GOT;
          state       <= WAIT;
        end

        S3_RB_GOT: begin
          armed <= armed | (open & ~check_pass);
          found <= found_next;
          if (right_stop) begin
            state <= S3_WIDTH;
          end else begin
            pointer <= pointer - 8'd1;
            state   <= S3_RB;
          end
        end

        S3_WIDTH: state <= S3_ACC;

        // figure: smallest width of the three levels, then their sum
        S3_ACC: begin
          walk_low  <= low_next;
          walk_high <= high_next;
          if (open[slot])
            walk_seen <= 1'b1;
          if (slot == 3'd7 && (walk_seen || open[slot])) begin
            track_left[level]  <= low_next;
            track_right[level] <= high_next;
          end
          if (level == 2'd0 || width < now_min[slot])
            now_min[slot] <= width;
          now_sum[slot] <= (level == 2'd0) ? {2'b00, width} : now_sum[slot] + {2'b00, width};
          slot <= slot + 3'd1;
          if (slot == 3'd7) begin
            if (level == 2'd2) begin
              state <= S3_RULE;
            end else begin
              level <= level + 2'd1;
              state <= S3_LEVEL;
            end
          end
        end

        // scan rule: the longest run at the best figure is kept, and the
        // scan stops after three weights in a row below it
        S3_RULE: begin
          if (active[slot]) begin
            if (weight == 5'd0 || figure > best) begin
              best_min[slot]   <= now_min[slot];
              best_sum[slot]   <= now_sum[slot];
              now_start[slot]  <= weight;
              best_start[slot] <= weight;
              best_end[slot]   <= weight;
              misses[slot]     <= '0;
              run_open[slot]   <= 1'b1;
            end else if (figure == best) begin
              misses[slot] <= '0;
              if (!run_open[slot]) begin
                now_start[slot] <= weight;
                run_open[slot]  <= 1'b1;
              end else if (longer) begin
                best_start[slot] <= now_start[slot];
                best_end[slot]   <= weight;
              end
            end else begin
              run_open[slot] <= 1'b0;
              misses[slot]   <= misses[slot] + 2'd1;
              if (misses[slot] == 2'd2)
                stopped[slot] <= 1'b1;
            end
            if (weight == 5'd31)
              stopped[slot] <= 1'b1;
          end
          slot <= slot + 3'd1;
          if (slot == 3'd7) begin
            weight <= weight + 5'd1;
            level  <= '0;
            state  <= S3_NEXT;
          end
        end

        S3_NEXT: state <= (active == 8'd0) ? S3_END : S3_LEVEL;

        S3_END: begin
          if (flags[slot] || best_sum[slot] == 9'd0)
            flags[slot] <= 1'b1;
          slot <= slot + 3'd1;
          if (slot == 3'd7)
            state <= S4_INIT;
        end

        // ----------------------------------------------------------------
        // Step 4: strobe and Vref again with the trained weights
        // ----------------------------------------------------------------
        S4_INIT: begin
          step        <= 3'd4;
          step_end[2] <= total;
          strobe_code <= centre1;
          vref_code   <= vref1;
          check_start <= (flags != 8'hff);
          ret         <= S4_FIRST;
          state       <= (flags == 8'hff) ? FAIL : WAIT;
        end

        // each edge: out in coarse steps until the composite fails, at
        // most RECENTRE codes, then bisected
        S4_FIRST: begin
          bisect_pass <= centre1;
          state       <= composite_pass ? S4_LOUT : S5_INIT;
        end

        S4_LOUT: begin
          strobe_code <= bisect_pass - COARSE_STEP;
          check_start <= 1'b1;
          ret         <= S4_LOUT_GOT;
          state       <= WAIT;
        end

        S4_LOUT_GOT: begin
          if (!composite_pass) begin
            bisect_fail <= strobe_code;
            sub_ret     <= S4_LEFT;
            state       <= BISECT;
          end else if (centre1 - strobe_code == RECENTRE) begin
            left  <= strobe_code;
            state <= S4_ROUT_INIT;
          end else begin
            bisect_pass <= strobe_code;
            state       <= S4_LOUT;
          end
        end

        S4_LEFT: begin
          left  <= bisect_pass;
          state <= S4_ROUT_INIT;
        end

        S4_ROUT_INIT: begin
          bisect_pass <= centre1;
          state       <= S4_ROUT;
        end

        S4_ROUT: begin
          strobe_code <= bisect_pass + COARSE_STEP;
          check_start <= 1'b1;
          ret         <= S4_ROUT_GOT;
          state       <= WAIT;
        end

        S4_ROUT_GOT: begin
          if (!composite_pass) begin
            bisect_fail <= strobe_code;
            sub_ret     <= S4_RIGHT;
            state       <= BISECT;
          end else if (strobe_code - centre1 == RECENTRE) begin
            right <= strobe_code;
            state <= S4_CENTRE;
          end else begin
            bisect_pass <= strobe_code;
            state       <= S4_ROUT;
          end
        end

        S4_RIGHT: begin
          right <= bisect_pass;
          state <= S4_CENTRE;
        end

        S4_CENTRE: begin
          strobe_code <= left + ((right - left) >> 1);
          vref_base   <= vref1;
          sub_ret     <= S4_VDONE;
          state       <= VSCAN;
        end

        S4_VDONE: begin
          vref_code <= vref_found ? 7'((8'(vref_low) + 8'(vref_high)) >> 1) : vref1;
          state     <= S5_INIT;
        end

        // ----------------------------------------------------------------
        // Step 5: word rotation from a known pattern, then verified at the
        // trained rotation
        // ----------------------------------------------------------------
        S5_INIT: begin
          step        <= 3'd5;
          step_end[3] <= total;
          rd_pattern  <= 1'b1;
          check_start <= 1'b1;
          ret         <= S5_FIND;
          state       <= WAIT;
        end

        S5_FIND: begin
          flags       <= flags | ~check_synced | late;
          rd_fixed    <= 1'b1;
          check_start <= 1'b1;
          ret         <= S5_VERIFY;
          state       <= WAIT;
        end

        S5_VERIFY: begin
          flags      <= flags | ~check_pass;
          rd_pattern <= 1'b0;
          rd_fixed   <= 1'b0;
          state      <= FINISH;
        end

        // ----------------------------------------------------------------
        // End of training
        // ----------------------------------------------------------------
        FAIL: begin
          flags <= 8'hff;
          state <= FINISH;
        end

        default: begin
          training <= 1'b0;
          done     <= 1'b1;
          cal_fail <= (flags == 8'hff) || (step_timeout != 5'd0);
          step     <= '0;
          state    <= IDLE;
        end
      endcase

      if (training && expired && state != WAIT && state != FAIL && state != FINISH)
        state <= FAIL;
    end
  end

endmodule
