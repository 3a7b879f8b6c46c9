// pl_word_builder: the slice's two 40-bit words a ck250 cycle into one 80-bit data word and one 80-bit edge
// word at 125 MHz (a word enable every second clk_i cycle).
//   Clock: clk_i (250 MHz).  Inputs registered first (data_q, edge_q).
//   Bit order (circuits/slice.sp): data_i[n] is data bit n of the 40-bit word, n = 0 first in time; edge_i[n]
//   lies between data bits n and n + 1. The 80-bit word is {later 40, earlier 40}: word[0] is first in time,
//   word[40 + n] is bit n of the later 40-bit word. edge_word_o[i] lies between data_word_o[i] and
//   data_word_o[i + 1] (edge 79 between bit 79 and the next word's bit 0).
//   Latency: the later half, at data_i on clk_i edge n, is registered on edge n; the 80-bit word stands in
//   data_word_o from edge n + 1 on, and word_en_o is high for the one clk_i cycle after edge n + 1.
//   Which two 40-bit words pair up is fixed by the 125 MHz phase at reset release (the loop needs no
//   particular pairing: every pair of adjacent bits is used, across word boundaries too).
`default_nettype none

module pl_word_builder (
  input  wire logic        clk_i,
  input  wire logic        rst_ni,
  input  wire logic [39:0] data_i,
  input  wire logic [39:0] edge_i,
  output logic      [79:0] data_word_o,
  output logic      [79:0] edge_word_o,
  output logic             word_en_o
);

  logic [39:0] data_q, edge_q;           // input registers
  logic [39:0] data_half_q, edge_half_q; // the earlier 40 bits of the word being built
  logic        half_q;                   // 1: data_q holds the later half of a word
  logic [79:0] data_word_q, edge_word_q;
  logic        word_en_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_q      <= '0;
      edge_q      <= '0;
      data_half_q <= '0;
      edge_half_q <= '0;
      half_q      <= 1'b0;
      data_word_q <= '0;
      edge_word_q <= '0;
      word_en_q   <= 1'b0;
    end else begin
      data_q    <= data_i;
      edge_q    <= edge_i;
      half_q    <= ~half_q;
      word_en_q <= half_q;
      if (!half_q) begin
        data_half_q <= data_q;
        edge_half_q <= edge_q;
      end else begin
        data_word_q <= {data_q, data_half_q};
        edge_word_q <= {edge_q, edge_half_q};
      end
    end
  end

  assign data_word_o = data_word_q;
  assign edge_word_o = edge_word_q;
  assign word_en_o   = word_en_q;

endmodule

`default_nettype wire
