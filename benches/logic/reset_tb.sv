// reset_tb: the logic's reset test in Icarus Verilog (iverilog -g2012), four-state.
// The clock runs from the start; rst_ni is held low for 20 cycles while every input is X (so a register
// without reset takes X from the inputs' history, or keeps its own X); one cycle before rst_ni rises the
// inputs become known (data and edges from a fixed pseudo-random pattern, no register writes, address 0).
// From the release on, for 400 cycles, every output bit is sampled on the falling clock edge; a bit that is
// ever X or Z counts once. Prints "reset_unknown_outputs = N" (N of the 206 output bits) and which ports.
`timescale 1ns / 1ps
`default_nettype none

module reset_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [39:0] data, edges;
  logic        we;
  logic [4:0]  addr;
  logic [15:0] wdata;

  wire [15:0] reg_rdata;
  wire [63:0] rot;
  wire [5:0]  code;
  wire [1:0]  lock_state;
  wire        locked, timeout, word_en;
  wire [15:0] integ, prbs_err;
  wire [79:0] prbs;
  wire [2:0]  ctle;

  periodlock_logic dut (
    .clk_i(clk), .rst_ni(rst_n), .data_i(data), .edge_i(edges), .reg_we_i(we), .reg_addr_i(addr),
    .reg_wdata_i(wdata), .reg_rdata_o(reg_rdata), .rot_o(rot), .code_o(code), .lock_state_o(lock_state),
    .locked_o(locked), .timeout_o(timeout), .integ_o(integ), .prbs_err_o(prbs_err), .prbs_o(prbs),
    .word_en_o(word_en), .ctle_o(ctle)
  );

  always #2 clk = ~clk;   // 250 MHz

  wire [205:0] outs = {ctle, reg_rdata, rot, code, lock_state, locked, timeout, integ, prbs_err, prbs, word_en};
  logic [205:0] ever_unknown = '0;
  logic [31:0]  lfsr = 32'h1234_5678;
  integer i, n, cyc;

  function automatic [31:0] next_lfsr(input [31:0] x);
    next_lfsr = {x[30:0], x[31] ^ x[21] ^ x[1] ^ x[0]};
  endfunction

  initial begin
    data  = 'x;
    edges = 'x;
    we    = 1'bx;
    addr  = 'x;
    wdata = 'x;
    repeat (19) @(negedge clk);
    we    = 1'b0;
    addr  = 5'd0;
    wdata = 16'd0;
    data  = 40'h5a_5a5a_5a5a;
    edges = 40'h33_3333_3333;
    @(negedge clk);
    rst_n = 1'b1;
    for (cyc = 0; cyc < 400; cyc = cyc + 1) begin
      @(negedge clk);
      for (i = 0; i < 206; i = i + 1)
        if (outs[i] === 1'bx || outs[i] === 1'bz) ever_unknown[i] = 1'b1;
      lfsr  = next_lfsr(next_lfsr(lfsr));
      data  = {lfsr[7:0], lfsr};
      edges = {lfsr[15:8], ~lfsr};
    end
    n = 0;
    for (i = 0; i < 206; i = i + 1) n = n + ever_unknown[i];
    if (ever_unknown[205:203] != 0) $display("unknown: ctle_o");
    if (ever_unknown[202:187] != 0) $display("unknown: reg_rdata_o");
    if (ever_unknown[186:123] != 0) $display("unknown: rot_o");
    if (ever_unknown[122:117] != 0) $display("unknown: code_o");
    if (ever_unknown[116:115] != 0) $display("unknown: lock_state_o");
    if (ever_unknown[114] != 0)     $display("unknown: locked_o");
    if (ever_unknown[113] != 0)     $display("unknown: timeout_o");
    if (ever_unknown[112:97] != 0)  $display("unknown: integ_o");
    if (ever_unknown[96:81] != 0)   $display("unknown: prbs_err_o");
    if (ever_unknown[80:1] != 0)    $display("unknown: prbs_o");
    if (ever_unknown[0] != 0)       $display("unknown: word_en_o");
    $display("reset_unknown_outputs = %0d", n);
    $finish;
  end
endmodule

`default_nettype wire
