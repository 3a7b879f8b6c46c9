// pl_arith_pkg: adders for the logic's one-cycle arithmetic at 250 MHz. A ripple carry through 16 bits takes
// about 4 ns in the kit's slow standard cells (a rough placed estimate of this logic's loop), a whole clk_i
// cycle, so the long sums go through a prefix carry network instead.
//   add20(a, b, cin) = a + b + cin (mod 2^20): generate g = a & b and propagate p = a ^ b, combined over
//   distances 1, 2, 4, 8, 16 (Kogge-Stone: five levels, G[i] |= P[i] & G[i-d], P[i] &= P[i-d]); the carry
//   into bit i is G[i-1:0] | P[i-1:0] & cin; sum = p ^ carry.
//   add3_20(a, b, c) = a + b + c (mod 2^20): one carry-save level (s = a ^ b ^ c, k = majority << 1), then
//   add20(s, k, 0).
// Purely combinational; no clock.
`default_nettype none

package pl_arith_pkg;

  function automatic logic [19:0] add20(input logic [19:0] a, input logic [19:0] b, input logic cin);
    logic [19:0] p, gg, pp, gn, pn;
    logic [19:0] c;
    p  = a ^ b;
    gg = a & b;
    pp = p;
    for (int d = 1; d < 20; d = d * 2) begin
      gn = gg;
      pn = pp;
      for (int i = d; i < 20; i++) begin
        gn[i] = gg[i] | (pp[i] & gg[i - d]);
        pn[i] = pp[i] & pp[i - d];
      end
      gg = gn;
      pp = pn;
    end
    c[0] = cin;
    for (int i = 1; i < 20; i++) c[i] = gg[i - 1] | (pp[i - 1] & cin);
    return p ^ c;
  endfunction

  function automatic logic [19:0] add3_20(input logic [19:0] a, input logic [19:0] b, input logic [19:0] c);
    logic [19:0] s, k;
    s = a ^ b ^ c;
    k = {((a[18:0] & b[18:0]) | (a[18:0] & c[18:0]) | (b[18:0] & c[18:0])), 1'b0};
    return add20(s, k, 1'b0);
  endfunction

endpackage

`default_nettype wire
