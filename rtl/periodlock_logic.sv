// periodlock_logic: the receive CDR's digital loop (top). First cut: the full port list, with the loop's
// outputs held at their reset values; the blocks follow in their own files.
// Clock: clk_i = ck250 (250 MHz) from the slice's div5. Reset: rst_ni, asserted asynchronously, released
// through a two-flop synchroniser on clk_i.
`default_nettype none

module periodlock_logic (
  input  wire logic        clk_i,
  input  wire logic        rst_ni,
  input  wire logic [39:0] data_i,
  input  wire logic [39:0] edge_i,
  input  wire logic        reg_we_i,
  input  wire logic [4:0]  reg_addr_i,
  input  wire logic [15:0] reg_wdata_i,
  output logic      [15:0] reg_rdata_o,
  output logic      [63:0] rot_o,
  output logic      [5:0]  code_o,
  output logic      [1:0]  lock_state_o,
  output logic             locked_o,
  output logic             timeout_o,
  output logic      [15:0] integ_o,
  output logic      [15:0] prbs_err_o,
  output logic      [79:0] prbs_o,
  output logic             word_en_o
);

  // reset synchroniser: asynchronous assert, release after two clk_i edges
  logic [1:0] rst_sync_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rst_sync_q <= 2'b00;
    else         rst_sync_q <= {rst_sync_q[0], 1'b1};
  end
  logic rst_n;
  assign rst_n = rst_sync_q[1];

  logic phase_q;
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) phase_q <= 1'b0;
    else        phase_q <= ~phase_q;
  end

  // placeholder: unused inputs gathered so that lint stays clean until the blocks land
  logic unused;
  assign unused = ^{data_i, edge_i, reg_we_i, reg_addr_i, reg_wdata_i};

  assign word_en_o    = phase_q;
  assign reg_rdata_o  = 16'h0000;
  // code 0: rotator r stands at code 8 r = octant r, m = 0 (code_lines() of the lane's bench)
  assign rot_o        = {16'hff24, 16'h0022, 16'hff12, 16'h0011};
  assign code_o       = 6'd0;
  assign lock_state_o = 2'd0;
  assign locked_o     = 1'b0;
  assign timeout_o    = 1'b0;
  assign integ_o      = 16'h0000;
  assign prbs_err_o   = 16'h0000;
  assign prbs_o       = 80'h0;

endmodule

`default_nettype wire
