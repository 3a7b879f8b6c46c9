// pl_rotator_decoder: one rotator's code (0..63) to its 16 control lines, retimed so that the rotator never
// glitches: one thermometer line moves a step, and a selector line moves only while its half of the
// interpolator carries no current.
//   Clock: clk_i (250 MHz). A step starts only in a cycle with step_i high (once a word); lines_o and
//   code_o are registers.
//   Lines (docs/interfaces.md, "Timing", and code_lines() of the lane bench): lines_o = {t7..t0, sb3..sb0,
//   sa3..sa0}. For code c: octant k = c div 8, m = c mod 8;
//     k even: A = sa(k/2), B = sb(k/2),             thermometer w = m      (w lines high: t0..t(w-1))
//     k odd:  A = sa(((k+1)/2) mod 4), B = sb((k-1)/2), w = 8 - m
//   B carries w/8 of the current and A (8 - w)/8.
//   Steps: the decoder moves its code one step towards target_i (the shorter way round modulo 64; on a tie of
//   32 it moves down). Inside an octant a step changes one thermometer line and nothing else. Across an
//   octant boundary, between x = 8j + 7 and y = x + 1 (mod 64), one thermometer line and one selector line
//   change; the step takes two clk_i cycles through the state {t of y, sa/sb of x}, in which the changing
//   selector's half carries no current (w = 8 when A changes, w = 0 when B changes):
//     up   x -> y: first the thermometer line (cycle 1), then the selector line (cycle 2);
//     down y -> x: first the selector line (cycle 1), then the thermometer line (cycle 2).
//   The intermediate state has the phase of y, so the rotator's phase moves once a step in either direction.
//   code_o follows when the lines have reached the new code's lines (after cycle 1 inside an octant, after
//   cycle 2 across a boundary).
//   Latency: lines_o moves on the clk_i edge that ends the step_i cycle (the second half one edge later).
//   Reset: code Reset (the rotator's code when the loop's code is 0), its lines.
`default_nettype none

module pl_rotator_decoder #(
  parameter logic [5:0] Reset = 6'd0
) (
  input  wire logic       clk_i,
  input  wire logic       rst_ni,
  input  wire logic       step_i,
  input  wire logic [5:0] target_i,
  output logic      [15:0] lines_o,
  output logic      [5:0]  code_o
);

  function automatic logic [15:0] code_lines(input logic [5:0] c);
    logic [2:0] k, m;
    logic [1:0] a, b;
    logic [3:0] w;
    logic [7:0] t;
    k = c[5:3];
    m = c[2:0];
    b = k[2:1];
    if (!k[0]) begin
      a = k[2:1];
      w = {1'b0, m};
    end else begin
      a = k[2:1] + 2'd1;            // ((k + 1) / 2) mod 4
      w = 4'd8 - {1'b0, m};
    end
    for (int i = 0; i < 8; i++) t[i] = (4'(i) < w);
    return {t, 4'b0001 << b, 4'b0001 << a};
  endfunction

  logic [5:0]  code_q, next_q;
  logic [15:0] lines_q;
  logic        mid_q;   // 1: half way through a boundary step, towards next_q

  logic [5:0]  diff, code_up, code_dn, next;
  logic        move, up, boundary;
  logic [15:0] cur_lines, up_lines, dn_lines, next_lines, mid_lines;

  // the lines of both neighbours are formed side by side with the direction, then one is picked
  always_comb begin
    diff      = target_i - code_q;          // modulo 64
    move      = diff != 6'd0;
    up        = move && !diff[5];           // 1..31 up, 32..63 down
    code_up   = code_q + 6'd1;
    code_dn   = code_q - 6'd1;
    cur_lines = code_lines(code_q);
    up_lines  = code_lines(code_up);
    dn_lines  = code_lines(code_dn);
    next       = up ? code_up : code_dn;
    next_lines = up ? up_lines : dn_lines;
    boundary   = up ? (code_q[2:0] == 3'd7) : (code_q[2:0] == 3'd0);
    // {t of the upper code y, selectors of the lower code x}
    mid_lines  = up ? {up_lines[15:8], cur_lines[7:0]} : {cur_lines[15:8], dn_lines[7:0]};
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q  <= Reset;
      next_q  <= Reset;
      lines_q <= code_lines(Reset);
      mid_q   <= 1'b0;
    end else if (mid_q) begin
      lines_q <= code_lines(next_q);
      code_q  <= next_q;
      mid_q   <= 1'b0;
    end else if (step_i && move) begin
      if (boundary) begin
        lines_q <= mid_lines;
        next_q  <= next;
        mid_q   <= 1'b1;
      end else begin
        lines_q <= next_lines;
        code_q  <= next;
      end
    end
  end

  assign lines_o = lines_q;
  assign code_o  = code_q;

endmodule

`default_nettype wire
