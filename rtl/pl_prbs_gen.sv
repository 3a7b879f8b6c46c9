// pl_prbs_gen: PRBS7 or PRBS31 generator, 80 bits a word.
//   Clock: clk_i (250 MHz); a new word in each cycle after word_en_i (prbs_o is a register).
//   Sequences (bit 0 first in time), the same as the project's bit tools (tools/bits.cpp):
//     PRBS7  (x^7 + x^6 + 1):   b[n] = b[n-7] xor b[n-6]
//     PRBS31 (x^31 + x^28 + 1): b[n] = b[n-31] xor b[n-28]
//   History: the last 31 bits sent. Each new word is computed so that a new bit needs bits at least 24 back:
//   PRBS31 as it stands (b[n-31], b[n-28]); PRBS7 through its polynomial raised to the 4th power over GF(2),
//   (x^7 + x^6 + 1)^4 = x^28 + x^24 + 1, so b[n] = b[n-28] xor b[n-24], which a PRBS7 sequence obeys and
//   which continues it uniquely from any 28 of its bits. The 80 new bits then lie at most four XOR2 levels
//   from the history, not the fourteen of the 7-bit recurrence. That needs a history that is itself PRBS7:
//   after reset, and whenever sel31_i changes, the history is seeded with the chosen sequence's seed (a word
//   due in the same cycle is already the new sequence's first word):
//     PRBS7:  the first 31 bits of PRBS7 from seven ones, 1111111 0000001 0000011 0000101 000 in time
//             order (hist_q[0] the oldest): 31'h0a18207f; the first word continues them;
//     PRBS31: 31 ones.
//   Latency: prbs_o changes on the clk_i edge that ends a word_en_i cycle; a change of sel31_i takes effect
//   on the next clk_i edge.
`default_nettype none

module pl_prbs_gen (
  input  wire logic        clk_i,
  input  wire logic        rst_ni,
  input  wire logic        word_en_i,
  input  wire logic        sel31_i,
  output logic      [79:0] prbs_o
);

  localparam logic [30:0] Seed7  = 31'h0a18207f;
  localparam logic [30:0] Seed31 = 31'h7fffffff;

  logic [30:0]  hist_q;      // hist_q[30] is the newest bit, hist_q[0] the oldest
  logic         sel31_q;     // the sequence the history belongs to
  logic [79:0]  word_q;
  logic [110:0] ext7, ext31; // ext[0..30] history (oldest first), ext[31 + i] = new bit i
  logic [79:0]  new_bits;
  logic [30:0]  hist;        // the history the next word continues: the seed after a change of sequence

  always_comb begin
    if (sel31_i != sel31_q) hist = sel31_i ? Seed31 : Seed7;
    else                    hist = hist_q;
    ext7  = {80'd0, hist};
    ext31 = {80'd0, hist};
    for (int i = 0; i < 80; i++) begin
      ext7[31 + i]  = ext7[i + 3] ^ ext7[i + 7];     // b[n-28] ^ b[n-24]
      ext31[31 + i] = ext31[i] ^ ext31[i + 3];       // b[n-31] ^ b[n-28]
    end
    new_bits = sel31_i ? ext31[110:31] : ext7[110:31];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q  <= Seed7;
      sel31_q <= 1'b0;
      word_q  <= '0;
    end else begin
      sel31_q <= sel31_i;
      if (word_en_i) begin
        hist_q <= new_bits[79:49];
        word_q <= new_bits;
      end else begin
        hist_q <= hist;
      end
    end
  end

  assign prbs_o = word_q;

endmodule

`default_nettype wire
