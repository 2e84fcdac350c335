// ----------------------------------------------------------------------------
// dq_lane_check.sv: word aligner and PRBS7 checker of one bit
// ----------------------------------------------------------------------------

module dq_lane_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        load,
  input  logic [3:0]  index,
  input  logic [15:0] chunk,
  input  logic        fixed,
  input  logic [4:0]  rotation,
  input  logic        patterned,
  output logic        synced,
  output logic [7:0]  sync_pos,
  output logic [7:0]  errors,
  output logic [15:0] word,
  output logic        valid,
  output logic        pass,
  output logic [6:0]  compared
);

  localparam logic [6:0] BURST_SEED = 7'h7f;

  // The burst is a PRBS7 period from seed 0x7F and a fill bit, so every
  // lane syncs on its first 1. A self-aligned check seeds its generator
  // from the seven bits it received there, which are never the lock-up
  // state; a check at the trained rotation uses the burst's own seed, so a
  // wrong rotation fails.
  //
  // The datapath is written as block variables of the load branch: they
  // are evaluated once a chunk in event-driven simulation.

  logic [15:0] older;
  logic [6:0]  state;
  logic [3:0]  words;
  logic        late;
  logic [6:0]  whole;
  logic [15:0] wrong_held;
  logic        counted;

  assign late     = sync_pos[7:5] != 3'd0;

  // bits compared so far, 120 for a whole burst
  assign whole    = {words[2:0] - 3'd1, 4'b0000};
  assign compared = (words == 4'd0) ? 7'd0 : (words == 4'd8) ? 7'd120 : whole + 7'd9;
  assign pass     = synced && !late && words == 4'd8 && errors == 8'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    logic [15:0] lowest, aligned, after, expected, mask, wrong, pattern_word;
    logic [31:0] window;
    logic [6:0]  first, last;
    logic [4:0]  shift;
    logic [3:0]  word_at;
    logic        take;

    if (!rst_n) begin
      older    <= '0;
      state    <= '0;
      words    <= '0;
      synced   <= 1'b0;
      sync_pos <= '0;
      errors     <= '0;
      wrong_held <= '0;
      counted    <= 1'b0;
      word       <= '0;
      valid    <= 1'b0;
    end else begin
      valid   <= 1'b0;
      counted <= 1'b0;

      // The miscompared bits of a word are counted one clk after the
      // compare, because aligner, generator and count together exceed the
      // clk period at the slow library corner. The count is read only after
      // the guard time that follows the last word.
      if (counted)
        errors <= errors + 8'($countones(wrong_held));

      if (clear) begin
        older    <= '0;
        state    <= '0;
        words    <= '0;
        synced   <= 1'b0;
        sync_pos <= '0;
        errors   <= '0;
        counted  <= 1'b0;
      end else if (load) begin
        older <= chunk;

        // first 1 of the chunk, bit 0 first on the wire
        lowest = chunk & (~chunk + 16'd1);
        if (!synced && chunk != 16'd0) begin
          synced   <= 1'b1;
          sync_pos <= {index, |(lowest & 16'hff00), |(lowest & 16'hf0f0),
                       |(lowest & 16'hcccc), |(lowest & 16'haaaa)};
        end

        // word m is stream bits shift + 16 m upwards, so it lies in chunks
        // m + shift[4] and the next
        shift   = fixed ? rotation : sync_pos[4:0];
        window  = {chunk, older};
        aligned = window[{1'b0, shift[3:0]} +: 16];
        word_at = index - 4'd1 - {3'b000, shift[4]};
        take    = index >= 4'd1 + {3'b000, shift[4]} && word_at <= 4'd7
               && (fixed || synced) && !late;

        // x^7 + x^6 + 1: the sixteen bits after the last seven
        first = fixed ? BURST_SEED : aligned[6:0];
        last  = (word_at == 4'd0) ? first : state;
        after = {^last[4:1], ^last[3:0], last[1] ^ last[2] ^ last[6],
                 last[0] ^ last[1] ^ last[5], last[4:0] ^ last[6:2],
                 last[0] ^ last[1] ^ last[6], last[5:0] ^ last[6:1]};

        // word-rotation pattern, bit 0 first on the wire
        case (word_at)
          4'd0:    pattern_word = 16'h530f;
          4'd1:    pattern_word = 16'h87ac;
          4'd2:    pattern_word = 16'h9671;
          4'd3:    pattern_word = 16'h5c3a;
          4'd4:    pattern_word = 16'h2d4b;
          4'd5:    pattern_word = 16'hd936;
          4'd6:    pattern_word = 16'h38e5;
          default: pattern_word = 16'h46d2;
        endcase

        // the seed bits of a self-aligned check and the fill bit are not
        // compared
        expected = patterned ? pattern_word
                 : (word_at == 4'd0) ? {after[8:0], first} : after;
        mask     = patterned ? 16'hffff
                 : (word_at == 4'd0 && !fixed) ? 16'hff80
                 : (word_at == 4'd7) ? 16'h7fff : 16'hffff;
        wrong    = (aligned ^ expected) & mask;

        if (take) begin
          word   <= aligned;
          valid  <= 1'b1;
          state  <= expected[15:9];
          words      <= words + 4'd1;
          wrong_held <= wrong;
          counted    <= 1'b1;
        end
      end
    end
  end

endmodule
