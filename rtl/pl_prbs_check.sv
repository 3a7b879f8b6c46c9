// pl_prbs_check: self-synchronising PRBS7/PRBS31 checker on the 80-bit data word, with a saturating error
// counter.
//   Clock: clk_i (250 MHz); a word is taken in each cycle with word_en_i high.
//   Each received bit r[n] is checked against the bits received before it (no local generator to align):
//     PRBS7:  s[n] = r[n] xor r[n-7] xor r[n-6] xor inv       PRBS31: s[n] = r[n] xor r[n-31] xor r[n-28] xor inv
//   with inv = invert_i for a stream received inverted (the check's three terms make an inverted clean stream
//   all ones). s[n] = 1 is a counted error. A clean stream counts 0 from the second word on, whatever its
//   phase; one received bit in error counts 3 (as r[n], and as the earlier tap of two later bits), two within
//   the taps' reach can cancel. The first word after reset or clear_i only fills the history.
//   err_o = sum of s over the checked words, saturating at 65535; clear_i (one cycle) sets it to 0.
//   Pipeline: the syndrome word is registered (stage 1), then five 16-bit group counts (stage 2), then the
//   word's count (stage 3), then it is added to the counter (stage 4): err_o includes a word four clk_i
//   cycles after its word_en_i cycle.
//   err_word_o is high for one cycle with that addition when the word held at least one error (the lock
//   detector counts such words: a loop that slips bits cannot pass for locked).
`default_nettype none

module pl_prbs_check
  import pl_arith_pkg::*;
(
  input  wire logic        clk_i,
  input  wire logic        rst_ni,
  input  wire logic        word_en_i,
  input  wire logic [79:0] data_word_i,
  input  wire logic        sel31_i,
  input  wire logic        invert_i,
  input  wire logic        clear_i,
  output logic      [15:0] err_o,
  output logic             err_word_o
);

  function automatic logic [4:0] popcount16(input logic [15:0] x);
    logic [4:0] n;
    n = '0;
    for (int i = 0; i < 16; i++) n = n + {4'd0, x[i]};
    return n;
  endfunction

  logic [30:0]  hist_q;       // the last 31 received bits, hist_q[30] the newest
  logic         primed_q;
  logic [79:0]  synd_q;
  logic         synd_valid_q;
  logic [4:0]   grp_q [5];
  logic         grp_valid_q;
  logic [6:0]   word_cnt_q;
  logic         cnt_valid_q;
  logic [15:0]  err_q;
  logic         err_word_q;

  logic [110:0] ext;
  logic [79:0]  synd;
  logic [6:0]   grp_sum;
  logic [16:0]  err_sum;

  always_comb begin
    ext = {data_word_i, hist_q};
    for (int i = 0; i < 80; i++) begin
      if (sel31_i) synd[i] = ext[31 + i] ^ ext[i] ^ ext[i + 3] ^ invert_i;
      else         synd[i] = ext[31 + i] ^ ext[i + 24] ^ ext[i + 25] ^ invert_i;
    end
    grp_sum = '0;
    for (int g = 0; g < 5; g++) grp_sum = grp_sum + {2'd0, grp_q[g]};
    err_sum = 17'(add20({4'd0, err_q}, {13'd0, word_cnt_q}, 1'b0));
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q       <= '0;
      primed_q     <= 1'b0;
      synd_q       <= '0;
      synd_valid_q <= 1'b0;
      grp_valid_q  <= 1'b0;
      word_cnt_q   <= '0;
      cnt_valid_q  <= 1'b0;
      err_q        <= '0;
      err_word_q   <= 1'b0;
      for (int g = 0; g < 5; g++) grp_q[g] <= '0;
    end else if (clear_i) begin
      primed_q     <= 1'b0;
      synd_valid_q <= 1'b0;
      grp_valid_q  <= 1'b0;
      cnt_valid_q  <= 1'b0;
      err_q        <= '0;
      err_word_q   <= 1'b0;
    end else begin
      synd_valid_q <= word_en_i && primed_q;
      if (word_en_i) begin
        hist_q   <= data_word_i[79:49];
        primed_q <= 1'b1;
        synd_q   <= synd;
      end
      grp_valid_q <= synd_valid_q;
      if (synd_valid_q)
        for (int g = 0; g < 5; g++) grp_q[g] <= popcount16(synd_q[16*g +: 16]);
      cnt_valid_q <= grp_valid_q;
      if (grp_valid_q) word_cnt_q <= grp_sum;
      if (cnt_valid_q) err_q <= err_sum[16] ? 16'hffff : err_sum[15:0];
      err_word_q <= cnt_valid_q && (word_cnt_q != 7'd0);
    end
  end

  assign err_o      = err_q;
  assign err_word_o = err_word_q;

endmodule

`default_nettype wire
