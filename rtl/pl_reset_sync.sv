// pl_reset_sync: the logic's reset. The port's reset rst_ni (active low) asserts asynchronously and is
// released synchronously to clk_i through two flops, so that every flop of the logic leaves reset on the same
// clock edge, two clk_i edges after rst_ni rises (while ck250 runs).
//   Clock: clk_i (ck250, 250 MHz).  Latency: release 2 clk_i edges; assertion immediate (no clock needed).
//   rst_no = 0 while rst_ni = 0;  after rst_ni rises, rst_no = 1 from the second rising clk_i edge on.
`default_nettype none

module pl_reset_sync (
  input  wire logic clk_i,
  input  wire logic rst_ni,
  output logic      rst_no
);

  logic [1:0] sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) sync_q <= 2'b00;
    else         sync_q <= {sync_q[0], 1'b1};
  end

  assign rst_no = sync_q[1];

endmodule

`default_nettype wire
