// pl_phase_detector: Alexander early/late decisions on the 80 data/edge pairs of a word and their majority
// vote (bang-bang phase detector).
//   Clock: clk_i (250 MHz); a word is taken in the cycle in which word_en_i is high.
//   Pairs: pair i (i = 0..79) has the earlier data bit a, the later data bit b and the edge bit t between them:
//     i = 0:      a = previous word's data bit 79, t = previous word's edge bit 79, b = data bit 0
//     i = 1..79:  a = data bit i - 1,               t = edge bit i - 1,              b = data bit i
//   so every edge bit is used once, the first pair spanning the word boundary (after reset the previous
//   word's bits are 0: one pair of the first word may decide wrongly).
//   Alexander (the conventions of docs/interfaces.md, "Logic"):
//     early_i = (a != b) & (t == a)   the edge sample came before the transition: clocks early, raise the code
//     late_i  = (a != b) & (t == b)   the edge sample came after it: clocks late, lower the code
//     a == b: no transition, no decision.
//   Majority vote: E = sum early_i, L = sum late_i over the 80 pairs;
//     up = E > L, down = L > E, neither on a tie (including E = L = 0, a word without transitions).
//   Pipeline (for timing at 250 MHz): stage 1 registers the early/late counts of ten groups of 8 pairs (taken
//   on every edge; the one that ends the word_en_i cycle is the one stage 2 uses); stage 2 adds them in two halves of five groups; stage 3 adds the
//   halves into E and L and registers the vote and the counts. vote_valid_o is high for one cycle, three clk_i cycles after word_en_i, with up_o/down_o and
//   the counts standing until the next vote.
`default_nettype none

module pl_phase_detector (
  input  wire logic        clk_i,
  input  wire logic        rst_ni,
  input  wire logic        word_en_i,
  input  wire logic [79:0] data_word_i,
  input  wire logic [79:0] edge_word_i,
  output logic             vote_valid_o,
  output logic             vote_next_o,    // vote_valid_o of the next cycle (the stage before it)
  output logic             up_o,
  output logic             down_o,
  output logic      [6:0]  early_cnt_o,
  output logic      [6:0]  late_cnt_o
);

  // popcount8 as a balanced tree (pairs, quads, the eight): three adder levels from the bits, where the
  // running sum of the form before this cut was an eight-step chain that synthesis had to restructure; the
  // same function (the logic bench's worked words check it).
  function automatic logic [3:0] popcount8(input logic [7:0] x);
    logic [1:0] p0, p1, p2, p3;
    logic [2:0] q0, q1;
    p0 = {1'b0, x[0]} + {1'b0, x[1]};
    p1 = {1'b0, x[2]} + {1'b0, x[3]};
    p2 = {1'b0, x[4]} + {1'b0, x[5]};
    p3 = {1'b0, x[6]} + {1'b0, x[7]};
    q0 = {1'b0, p0} + {1'b0, p1};
    q1 = {1'b0, p2} + {1'b0, p3};
    return {1'b0, q0} + {1'b0, q1};
  endfunction

  logic       last_data_q, last_edge_q;  // previous word's data bit 79 and edge bit 79
  logic [79:0] a, b, t, early, late;

  always_comb begin
    a = {data_word_i[78:0], last_data_q};
    t = {edge_word_i[78:0], last_edge_q};
    b = data_word_i;
    early = (a ^ b) & ~(t ^ a);
    late  = (a ^ b) & (t ^ a);
  end

  // stage 1: group counts
  logic [3:0] early_grp_q [10];
  logic [3:0] late_grp_q  [10];
  logic       s1_valid_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_data_q <= 1'b0;
      last_edge_q <= 1'b0;
      s1_valid_q  <= 1'b0;
      for (int g = 0; g < 10; g++) begin
        early_grp_q[g] <= '0;
        late_grp_q[g]  <= '0;
      end
    end else begin
      s1_valid_q <= word_en_i;
      if (word_en_i) begin
        last_data_q <= data_word_i[79];
        last_edge_q <= edge_word_i[79];
      end
      // the group counts are taken every cycle, with no enable in front of their flops (the slow Liberty
      // corner's worst path ran through that multiplexer): stage 2 reads them only in the cycle after
      // word_en_i (s1_valid_q), when they hold the counts of the word of that cycle, as before
      for (int g = 0; g < 10; g++) begin
        early_grp_q[g] <= popcount8(early[8*g +: 8]);
        late_grp_q[g]  <= popcount8(late[8*g +: 8]);
      end
    end
  end

  // stage 2: the sums of groups 0..4 and 5..9
  logic [5:0] early_h0, early_h1, late_h0, late_h1;
  always_comb begin
    early_h0 = '0;
    early_h1 = '0;
    late_h0  = '0;
    late_h1  = '0;
    for (int g = 0; g < 5; g++) begin
      early_h0 = early_h0 + {2'd0, early_grp_q[g]};
      early_h1 = early_h1 + {2'd0, early_grp_q[g + 5]};
      late_h0  = late_h0  + {2'd0, late_grp_q[g]};
      late_h1  = late_h1  + {2'd0, late_grp_q[g + 5]};
    end
  end

  logic       s2_valid_q;
  logic [5:0] early_h0_q, early_h1_q, late_h0_q, late_h1_q;
  // stage 3: E, L and the vote
  logic [6:0] early_sum, late_sum;
  logic       valid_q, up_q, down_q;
  logic [6:0] early_q, late_q;

  always_comb begin
    early_sum = {1'b0, early_h0_q} + {1'b0, early_h1_q};
    late_sum  = {1'b0, late_h0_q} + {1'b0, late_h1_q};
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      s2_valid_q <= 1'b0;
      early_h0_q <= '0;
      early_h1_q <= '0;
      late_h0_q  <= '0;
      late_h1_q  <= '0;
      valid_q    <= 1'b0;
      up_q       <= 1'b0;
      down_q     <= 1'b0;
      early_q    <= '0;
      late_q     <= '0;
    end else begin
      s2_valid_q <= s1_valid_q;
      if (s1_valid_q) begin
        early_h0_q <= early_h0;
        early_h1_q <= early_h1;
        late_h0_q  <= late_h0;
        late_h1_q  <= late_h1;
      end
      valid_q <= s2_valid_q;
      if (s2_valid_q) begin
        early_q <= early_sum;
        late_q  <= late_sum;
        up_q    <= early_sum > late_sum;
        down_q  <= late_sum > early_sum;
      end
    end
  end

  assign vote_valid_o = valid_q;
  assign vote_next_o  = s2_valid_q;
  assign up_o         = up_q;
  assign down_o       = down_q;
  assign early_cnt_o  = early_q;
  assign late_cnt_o   = late_q;

endmodule

`default_nettype wire
