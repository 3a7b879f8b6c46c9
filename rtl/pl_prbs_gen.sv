// pl_prbs_gen: PRBS7 or PRBS31 generator, 80 bits a word.
//   Clock: clk_i (250 MHz); a new word in each cycle after word_en_i (prbs_o is a register).
//   Sequences (bit 0 first in time), the same as the project's bit tools (tools/bits.cpp):
//     PRBS7  (x^7 + x^6 + 1):   b[n] = b[n-7] xor b[n-6]
//     PRBS31 (x^31 + x^28 + 1): b[n] = b[n-31] xor b[n-28]
//   History: the last 31 bits sent (all ones after reset, a valid seed of both); sel31_i picks the sequence
//   (a change takes effect with the next word, continuing from the same history).
//   Latency: prbs_o changes on the clk_i edge that ends a word_en_i cycle.
`default_nettype none

module pl_prbs_gen (
  input  wire logic        clk_i,
  input  wire logic        rst_ni,
  input  wire logic        word_en_i,
  input  wire logic        sel31_i,
  output logic      [79:0] prbs_o
);

  logic [30:0]  hist_q;     // hist_q[30] is the newest bit, hist_q[0] the oldest
  logic [79:0]  word_q;
  logic [110:0] ext;        // ext[0..30] history (oldest first), ext[31 + i] = new bit i

  always_comb begin
    ext = {80'd0, hist_q};
    for (int i = 0; i < 80; i++) begin
      if (sel31_i) ext[31 + i] = ext[i] ^ ext[i + 3];          // b[n-31] ^ b[n-28]
      else         ext[31 + i] = ext[i + 24] ^ ext[i + 25];    // b[n-7]  ^ b[n-6]
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q <= '1;
      word_q <= '0;
    end else if (word_en_i) begin
      hist_q <= ext[110:80];
      word_q <= ext[110:31];
    end
  end

  assign prbs_o = word_q;

endmodule

`default_nettype wire
