// tb_logic: the Verilated bench's harness (not product logic). It puts the top, periodlock_logic, and five of
// its blocks side by side on one clock, each with its own ports, so that tb_logic.cpp can drive the blocks
// directly (the decoder, the loop filter, the phase detector, the lock detector, the word builder and the
// frequency detector) and the whole logic through its ports.
`default_nettype none

module tb_logic (
  input  wire logic        clk_i,
  input  wire logic        rst_ni,
  // the top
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
  output logic             word_en_o,
  output logic      [2:0]  ctle_o,
  // one rotator decoder (reset code 0)
  input  wire logic        dec_step_i,
  input  wire logic [5:0]  dec_target_i,
  output logic      [15:0] dec_lines_o,
  output logic      [5:0]  dec_code_o,
  // the loop filter
  input  wire logic        lf_valid_i,
  input  wire logic        lf_next_i,
  input  wire logic        lf_up_i,
  input  wire logic        lf_down_i,
  input  wire logic [3:0]  lf_kp_shift_i,
  input  wire logic [3:0]  lf_ki_shift_i,
  input  wire logic        lf_ki_en_i,
  input  wire logic        lf_run_i,
  input  wire logic        lf_clear_i,
  input  wire logic        lf_force_i,
  input  wire logic [5:0]  lf_force_code_i,
  input  wire logic        lf_preset_i,
  input  wire logic [15:0] lf_preset_value_i,
  output logic      [5:0]  lf_code_o,
  output logic      [15:0] lf_integ_o,
  output logic      [12:0] lf_phase_o,
  output logic             lf_slew_o,
  // the phase detector
  input  wire logic        pd_word_en_i,
  input  wire logic [79:0] pd_data_i,
  input  wire logic [79:0] pd_edge_i,
  output logic             pd_valid_o,
  output logic             pd_up_o,
  output logic             pd_down_o,
  output logic      [6:0]  pd_early_o,
  output logic      [6:0]  pd_late_o,
  // the lock detector
  input  wire logic        ld_clear_i,
  input  wire logic        ld_hold_i,
  input  wire logic        ld_upd_i,
  input  wire logic        ld_up_i,
  input  wire logic        ld_down_i,
  input  wire logic        ld_slew_i,
  input  wire logic [15:0] ld_integ_i,
  input  wire logic [3:0]  ld_win_shift_i,
  input  wire logic [3:0]  ld_enter_i,
  input  wire logic [3:0]  ld_exit_i,
  input  wire logic [15:0] ld_ithr_i,
  input  wire logic [7:0]  ld_vthr_i,
  input  wire logic [7:0]  ld_amin_i,
  input  wire logic [15:0] ld_ilim_i,
  input  wire logic        ld_err_word_i,
  input  wire logic        ld_any_data_i,
  input  wire logic [7:0]  ld_pthr_i,
  output logic      [1:0]  ld_state_o,
  output logic      [15:0] ld_last_di_o,
  output logic      [15:0] ld_last_net_o,
  // one word builder (its bit order and latency)
  input  wire logic [39:0] wb_data_i,
  input  wire logic [39:0] wb_edge_i,
  output logic      [79:0] wb_data_word_o,
  output logic      [79:0] wb_edge_word_o,
  output logic             wb_word_en_o,
  // the frequency detector
  input  wire logic        fd_en_i,
  input  wire logic        fd_arm_i,
  input  wire logic        fd_run_i,
  input  wire logic        fd_upd_i,
  input  wire logic        fd_vote_next_i,
  input  wire logic [5:0]  fd_code_i,
  input  wire logic [3:0]  fd_win_shift_i,
  input  wire logic [3:0]  fd_n_win_i,
  input  wire logic        fd_check_i,
  input  wire logic        fd_err_word_i,
  output logic             fd_preset_o,
  output logic      [15:0] fd_preset_value_o,
  output logic             fd_busy_o,
  output logic             fd_done_o,
  output logic      [15:0] fd_est_o
);

  periodlock_logic u_top (
    .clk_i, .rst_ni, .data_i, .edge_i, .reg_we_i, .reg_addr_i, .reg_wdata_i, .reg_rdata_o, .rot_o, .code_o,
    .lock_state_o, .locked_o, .timeout_o, .integ_o, .prbs_err_o, .prbs_o, .word_en_o, .ctle_o
  );

  pl_rotator_decoder #(.Reset(6'd0)) u_dec (
    .clk_i, .rst_ni, .step_i(dec_step_i), .target_i(dec_target_i), .lines_o(dec_lines_o), .code_o(dec_code_o)
  );

  logic lf_upd, lf_up, lf_down;
  logic signed [15:0] lf_integ;
  pl_loop_filter u_lf (
    .clk_i, .rst_ni, .vote_valid_i(lf_valid_i), .vote_next_i(lf_next_i), .up_i(lf_up_i), .down_i(lf_down_i),
    .kp_shift_i(lf_kp_shift_i), .ki_shift_i(lf_ki_shift_i), .ki_en_i(lf_ki_en_i), .run_i(lf_run_i),
    .clear_i(lf_clear_i), .force_i(lf_force_i), .force_code_i(lf_force_code_i),
    .preset_i(lf_preset_i), .preset_value_i($signed(lf_preset_value_i)), .code_o(lf_code_o),
    .integ_o(lf_integ), .phase_o(lf_phase_o), .upd_o(lf_upd), .up_o(lf_up), .down_o(lf_down),
    .slew_o(lf_slew_o)
  );
  assign lf_integ_o = lf_integ;

  pl_phase_detector u_pd (
    .clk_i, .rst_ni, .word_en_i(pd_word_en_i), .data_word_i(pd_data_i), .edge_word_i(pd_edge_i),
    .vote_valid_o(pd_valid_o), .vote_next_o(), .up_o(pd_up_o), .down_o(pd_down_o), .early_cnt_o(pd_early_o),
    .late_cnt_o(pd_late_o)
  );

  pl_lock_detector u_ld (
    .clk_i, .rst_ni, .clear_i(ld_clear_i), .hold_i(ld_hold_i), .upd_i(ld_upd_i), .up_i(ld_up_i), .down_i(ld_down_i),
    .slew_i(ld_slew_i), .integ_i($signed(ld_integ_i)), .win_shift_i(ld_win_shift_i), .enter_i(ld_enter_i),
    .exit_i(ld_exit_i), .ithr_i(ld_ithr_i), .vthr_i(ld_vthr_i), .amin_i(ld_amin_i), .ilim_i(ld_ilim_i),
    .err_word_i(ld_err_word_i), .any_data_i(ld_any_data_i), .pthr_i(ld_pthr_i), .state_o(ld_state_o),
    .last_di_o(ld_last_di_o), .last_net_o(ld_last_net_o)
  );

  pl_word_builder u_wb (
    .clk_i, .rst_ni, .data_i(wb_data_i), .edge_i(wb_edge_i), .data_word_o(wb_data_word_o),
    .edge_word_o(wb_edge_word_o), .word_en_o(wb_word_en_o)
  );
  logic signed [15:0] fd_preset_value, fd_est;
  pl_freq_detector u_fd (
    .clk_i, .rst_ni, .en_i(fd_en_i), .arm_i(fd_arm_i), .run_i(fd_run_i), .upd_i(fd_upd_i),
    .vote_next_i(fd_vote_next_i), .code_i(fd_code_i), .win_shift_i(fd_win_shift_i), .n_win_i(fd_n_win_i),
    .check_i(fd_check_i), .err_word_i(fd_err_word_i), .preset_o(fd_preset_o), .preset_value_o(fd_preset_value), .busy_o(fd_busy_o), .done_o(fd_done_o),
    .est_o(fd_est)
  );
  assign fd_preset_value_o = fd_preset_value;
  assign fd_est_o          = fd_est;

  logic unused;
  assign unused = ^{lf_upd, lf_up, lf_down};

endmodule

`default_nettype wire
