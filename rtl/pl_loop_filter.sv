// pl_loop_filter: the second-order digital loop. It turns the phase detector's vote (v = +1 up, -1 down,
// 0 none; one a word) into rotator 0's code c, moving c by at most one code a word (the slew limit).
//   Clock: clk_i (250 MHz); one update in each cycle in which vote_valid_i is high (once a word, 125 MHz).
//   Units: a code is 6.25 ps (400 ps / 64). The integrator I and the phase residual P are in 2^-12 code
//   (Frac = 12 fractional bits). I is a phase rate in 2^-12 code per word: 1 LSB = 6.25 ps / 4096 / 8 ns
//   = 0.1907 ppm; a frequency offset of f ppm holds I at f / 0.1907 (300 ppm: 1573 LSB, 0.384 code a word).
//   Gains: Kp = 2^kp_shift_i LSB a vote, Ki = 2^ki_shift_i LSB a vote (shifts above 12 are taken as 12;
//   ki_en_i = 0 makes the loop first order).
//   Equations, each update n (v = v[n]):
//     I[n+1]   = sat(I[n] + Ki v, -4095, +4095)            the frequency offset (integral path)
//     S        = P[n] + I[n] + Kp v                        phase wanted, relative to the code, 0 <= P < 4096
//     S >= 4096:  c[n+1] = c[n] + 1,  P[n+1] = min(S - 4096, 4095)   (min active: slew limited)
//     S <  0:     c[n+1] = c[n] - 1,  P[n+1] = max(S + 4096, 0)      (max active: slew limited)
//     otherwise:  c[n+1] = c[n],      P[n+1] = S
//   so the code is the integer part of the phase accumulator c + P / 4096, and moves one code a word at most
//   (one 6.25 ps step in 8 ns: 781 ppm). slew_o marks an update in which the loop wanted more than one code.
//   The code wraps modulo 64 (the rotator turns without end).
//   Modes: run_i = 0 holds c, I and P (frozen loop); clear_i (one cycle) sets I = P = 0 and keeps c;
//   force_i walks c one code a word towards force_code_i (the shorter way round) and holds I and P.
//   Latency: c, I, P and slew_o change on the clk_i edge that ends the vote_valid_i cycle; upd_o is high in
//   the following cycle (once a word, also when frozen: the decoders step on it).
//   Default gains and why (kp_shift 11, ki_shift 3; worked in the header of periodlock_logic.sv):
//     Kp = 2048 LSB = 0.5 code a vote, Ki = 8 LSB = 1/512 code a word a vote, Kp / Ki = 256 words.
`default_nettype none

module pl_loop_filter (
  input  wire logic        clk_i,
  input  wire logic        rst_ni,
  input  wire logic        vote_valid_i,
  input  wire logic        up_i,
  input  wire logic        down_i,
  input  wire logic [3:0]  kp_shift_i,
  input  wire logic [3:0]  ki_shift_i,
  input  wire logic        ki_en_i,
  input  wire logic        run_i,
  input  wire logic        clear_i,
  input  wire logic        force_i,
  input  wire logic [5:0]  force_code_i,
  output logic      [5:0]  code_o,
  output logic signed [15:0] integ_o,
  output logic      [12:0] phase_o,
  output logic             upd_o,
  output logic             up_o,
  output logic             down_o,
  output logic             slew_o
);

  localparam int Frac = 12;
  localparam logic signed [15:0] One     = 16'sd4096;   // one code
  localparam logic signed [15:0] IntMax  = 16'sd4095;

  logic [5:0]         code_q;
  logic signed [15:0] integ_q;
  logic [11:0]        phase_q;   // P, 0 .. 4095
  logic               upd_q, up_q, down_q, slew_q;

  // gains: 2^shift LSB, shift limited to Frac (one code)
  function automatic logic signed [15:0] gain(input logic [3:0] shift);
    logic [3:0] s;
    s = (shift > 4'(Frac)) ? 4'(Frac) : shift;
    return 16'sd1 <<< s;
  endfunction

  logic signed [15:0] kp, ki, kpv, kiv, integ_sum, integ_d, s_sum;
  logic signed [15:0] phase_up, phase_dn;
  logic [5:0]         code_d;
  logic [11:0]        phase_d;
  logic               slew_d;
  logic [5:0]         force_diff;

  always_comb begin
    kp  = gain(kp_shift_i);
    ki  = ki_en_i ? gain(ki_shift_i) : 16'sd0;
    kpv = up_i ? kp : (down_i ? -kp : 16'sd0);
    kiv = up_i ? ki : (down_i ? -ki : 16'sd0);

    integ_sum = integ_q + kiv;                      // |integ_q| <= 4095, |kiv| <= 4096: no overflow
    if (integ_sum > IntMax)       integ_d = IntMax;
    else if (integ_sum < -IntMax) integ_d = -IntMax;
    else                          integ_d = integ_sum;

    s_sum    = $signed({4'd0, phase_q}) + integ_q + kpv;   // -8191 .. 12286
    phase_up = s_sum - One;
    phase_dn = s_sum + One;
    code_d   = code_q;
    phase_d  = phase_q;
    slew_d   = 1'b0;
    if (s_sum >= One) begin
      code_d = code_q + 6'd1;
      if (phase_up > IntMax) begin phase_d = 12'd4095; slew_d = 1'b1; end
      else                          phase_d = phase_up[11:0];
    end else if (s_sum < 16'sd0) begin
      code_d = code_q - 6'd1;
      if (phase_dn < 16'sd0) begin phase_d = 12'd0; slew_d = 1'b1; end
      else                        phase_d = phase_dn[11:0];
    end else begin
      phase_d = s_sum[11:0];
    end

    force_diff = force_code_i - code_q;             // modulo 64
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q  <= 6'd0;
      integ_q <= 16'sd0;
      phase_q <= 12'd0;
      upd_q   <= 1'b0;
      up_q    <= 1'b0;
      down_q  <= 1'b0;
      slew_q  <= 1'b0;
    end else begin
      upd_q <= vote_valid_i;
      if (clear_i) begin
        integ_q <= 16'sd0;
        phase_q <= 12'd0;
        slew_q  <= 1'b0;
      end else if (vote_valid_i) begin
        up_q   <= up_i;
        down_q <= down_i;
        if (force_i) begin
          slew_q <= 1'b0;
          if (force_diff != 6'd0) code_q <= force_diff[5] ? code_q - 6'd1 : code_q + 6'd1;
        end else if (run_i) begin
          code_q  <= code_d;
          integ_q <= integ_d;
          phase_q <= phase_d;
          slew_q  <= slew_d;
        end else begin
          slew_q <= 1'b0;
        end
      end
    end
  end

  assign code_o  = code_q;
  assign integ_o = integ_q;
  assign phase_o = {1'b0, phase_q};
  assign upd_o   = upd_q;
  assign up_o    = up_q;
  assign down_o  = down_q;
  assign slew_o  = slew_q;

endmodule

`default_nettype wire
