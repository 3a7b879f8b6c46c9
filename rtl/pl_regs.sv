// pl_regs: the logic's register block: 16-bit registers on a 5-bit address, written synchronously on clk_i
// (reg_we_i), read combinationally (reg_rdata_o follows reg_addr_i and the registers it selects). A read is
// a two-cycle access: the port's control logic holds reg_addr_i for two clk_i cycles and takes reg_rdata_o
// at the second edge (the address-to-data path is timed over two cycles: flow/constraint.sdc).
//   Clock: clk_i (250 MHz). A write takes effect on the clk_i edge that ends the reg_we_i cycle; the pulse
//   bits (CTRL[8], CTRL[9], the write-1-to-clear bits of STATUS) are high for the following cycle only.
//   Reset values lock from reset at +-300 ppm (gains and thresholds worked in periodlock_logic.sv's header).
//
//   Addr Name        Bits                                                           Reset   Access
//   0x00 CTRL        [0] enable (sequencer runs)  [1] freeze (loop and sequencer hold) 0x0001  rw
//                    [2] force (code walks to FORCE_CODE and holds)  [3] prbs31 (0: PRBS7)
//                    [4] prbs_inv (checker expects the stream inverted)
//                    [5] any_data (phase lock without the PRBS condition, for traffic other than PRBS)
//                    [8] err_clr, [9] restart: write 1 for a one-cycle pulse, read 0
//   0x01 GAIN        [3:0] kp_shift (Kp = 2^kp_shift / 4096 code a vote)            0x013b  rw
//                    [7:4] ki_shift (Ki = 2^ki_shift / 4096 code a word a vote)
//                    [8] ki_en (0: first-order loop)          (11, 3, 1)
//   0x02 LOCK_WIN    [3:0] win_shift (window 2^w words, 4..12)  [7:4] n_enter        0x0427  rw
//                    [11:8] n_exit                             (7: 128 words, 2, 4)
//   0x03 LOCK_ITHR   [15:0] settle threshold on |dI| a window, integrator LSB        0x0100  rw
//   0x04 LOCK_VOTE   [7:0] vthr (|net vote| a window)  [15:8] amin (voting words)    0x2010  rw
//                    (both judge the entry into phase lock only: pl_lock_detector)
//   0x05 LOCK_ILIM   [15:0] largest |I| of a settled loop (2048 = 391 ppm)           0x0800  rw
//   0x06 TIMEOUT     [7:0] training time-out in 256-word units (0: none)             0x100a  rw
//                    [15:8] words held in Wait before training    (10: 20.48 us, 16 words)
//   0x07 FORCE_CODE  [5:0] the code that force walks to                              0x0000  rw
//   0x08 CODE_OFFSET [5:0] offset of the data rotators 0 and 2 from the loop's code  0x0000  rw
//                    (two's complement, -32..31; for the eye-width scan; the edge rotators 1 and 3
//                    stay on the loop's code, so the loop keeps tracking while the data samplers move)
//   0x09 LOCK_PERR   [7:0] pthr: most words with a PRBS error in a window for lock   0x0000  rw
//                    (2 pthr + 2 hold it; in lock these and the integrator's saturation alone end it)
//   0x0A FREQ_DET    [0] fd_en (the frequency detector, pl_freq_detector, runs at    0xb162  rw
//                    each start of training; 0: off, the logic as without it)
//                    [7:4] fd_win_shift (its window 2^w words, 4..9)  [11:8] fd_windows (windows
//                    before the hand-off, 0 as 1)  [15:12] fd_kp_shift (the loop's Kp while the
//                    detector acquires)  [1] fd_check (a window with a PRBS error word in its second
//                    half does not count: the next starts from a preset of +3072, -3072, 0 in turn)
//                    [3:2] read 0                  (off, checked, 64 words, 1 window, 11)
//                    A write takes effect at the next Wait (after reset, a restart or a time-out).
//   0x0B CTLE        [1:0] setting (the CTLE's peaking, 0 flattest .. 3 most)        0xc772  rw
//                    [2] adapt_en (pl_ctle_adapt searches the four settings by the code scan at each
//                    entry into phase lock; 0: the setting [1:0] drives the CTLE, the logic as without
//                    the adaptation)  [3] start: write 1 for a one-cycle pulse (run the search again
//                    while locked), read 0  [7:4] track_shift a (2^a words of tracking after each
//                    setting, taken 5..12)  [11:8] dwell_shift d (2^d words counted at each offset,
//                    taken 4..12)  [15:12] max_offset m (the largest offset tried each way, 0 as 1)
//                    (setting 2, off, a 7, d 7, m 12)
//   0x10 STATUS      [1:0] lock_state  [2] locked  [3] timeout flag (sticky)         -       r, w1c [3] [4]
//                    [4] lost-lock flag (sticky)  [6:5] sequencer state  [11:8] retries
//   0x11 CODE        [5:0] rotator 0's code (code_o)  [13:8] the loop's code           -       r
//   0x12 INTEG       [15:0] the integrator I (signed, 0.1907 ppm a LSB)               -       r
//   0x13 PRBS_ERR    [15:0] the checker's error count (saturating)                   -       r
//   0x14 LOCK_DI     [15:0] |dI| of the last lock window                              -       r
//   0x15 LOCK_NET    [15:0] net vote of the last lock window (signed)                 -       r
//   0x16 PHASE       [11:0] the loop's phase residual P (2^-12 code)                  -       r
//   0x17 VOTE        [6:0] early count, [14:8] late count of the last word             -       r
//   0x18 FD_EST      [15:0] the frequency detector's last estimate (signed, integrator LSB) -  r
//   0x19 FD_STATE    [0] acquiring (the detector holds the loop's Kp and the lock         -       r
//                    detector)  [1] handed off since the last Wait
//   0x1A CTLE_STATE  [1:0] the setting on ctle_o  [2] busy (the search runs)  [3] done    -       r
//                    (a search has ended since adapt_en rose or the last entry into lock)
//                    [12:8] the span of the setting chosen (codes, 0..31)
//   0x1B CTLE_SPAN01 [4:0] the span found at setting 0, [12:8] at setting 1           -       r
//   0x1C CTLE_SPAN23 [4:0] the span found at setting 2, [12:8] at setting 3           -       r
//   Other addresses read 0; writes to read-only or unused addresses are ignored.
`default_nettype none

module pl_regs (
  input  wire logic        clk_i,
  input  wire logic        rst_ni,
  input  wire logic        we_i,
  input  wire logic [4:0]  addr_i,
  input  wire logic [15:0] wdata_i,
  output logic      [15:0] rdata_o,
  // control
  output logic             enable_o,
  output logic             freeze_o,
  output logic             force_o,
  output logic             prbs31_o,
  output logic             prbs_inv_o,
  output logic             any_data_o,
  output logic             err_clr_o,
  output logic             restart_o,
  output logic      [3:0]  kp_shift_o,
  output logic      [3:0]  ki_shift_o,
  output logic             ki_en_o,
  output logic      [3:0]  win_shift_o,
  output logic      [3:0]  n_enter_o,
  output logic      [3:0]  n_exit_o,
  output logic      [15:0] ithr_o,
  output logic      [7:0]  vthr_o,
  output logic      [7:0]  amin_o,
  output logic      [15:0] ilim_o,
  output logic      [7:0]  timeout_o,
  output logic      [7:0]  wait_words_o,
  output logic      [5:0]  force_code_o,
  output logic      [5:0]  code_offset_o,
  output logic      [7:0]  pthr_o,
  output logic             timeout_clr_o,
  output logic             lost_clr_o,
  output logic             fd_en_o,
  output logic             fd_check_o,
  output logic      [3:0]  fd_win_shift_o,
  output logic      [3:0]  fd_n_win_o,
  output logic      [3:0]  fd_kp_shift_o,
  output logic      [1:0]  ctle_setting_o,
  output logic             ctle_adapt_en_o,
  output logic             ctle_start_o,
  output logic      [3:0]  ctle_track_shift_o,
  output logic      [3:0]  ctle_dwell_shift_o,
  output logic      [3:0]  ctle_max_offset_o,
  // status
  input  wire logic [1:0]  lock_state_i,
  input  wire logic        timeout_flag_i,
  input  wire logic        lost_flag_i,
  input  wire logic [1:0]  seq_state_i,
  input  wire logic [3:0]  retries_i,
  input  wire logic [5:0]  code_i,
  input  wire logic [5:0]  loop_code_i,
  input  wire logic [15:0] integ_i,
  input  wire logic [15:0] prbs_err_i,
  input  wire logic [15:0] lock_di_i,
  input  wire logic [15:0] lock_net_i,
  input  wire logic [11:0] phase_i,
  input  wire logic [6:0]  early_i,
  input  wire logic [6:0]  late_i,
  input  wire logic [15:0] fd_est_i,
  input  wire logic        fd_busy_i,
  input  wire logic        fd_done_i,
  input  wire logic [15:0] ctle_state_i,
  input  wire logic [15:0] ctle_span01_i,
  input  wire logic [15:0] ctle_span23_i
);

  localparam logic [4:0] AddrCtrl = 5'h00, AddrGain = 5'h01, AddrLockWin = 5'h02, AddrLockIthr = 5'h03,
                         AddrLockVote = 5'h04, AddrLockIlim = 5'h05, AddrTimeout = 5'h06,
                         AddrForceCode = 5'h07, AddrCodeOffset = 5'h08, AddrLockPerr = 5'h09,
                         AddrStatus = 5'h10,
                         AddrCode = 5'h11, AddrInteg = 5'h12, AddrPrbsErr = 5'h13, AddrLockDi = 5'h14,
                         AddrLockNet = 5'h15, AddrPhase = 5'h16, AddrVote = 5'h17;
  localparam logic [4:0] AddrFreqDet = 5'h0a, AddrFdEst = 5'h18, AddrFdState = 5'h19;
  localparam logic [4:0] AddrCtle = 5'h0b, AddrCtleState = 5'h1a, AddrCtleSpan01 = 5'h1b,
                         AddrCtleSpan23 = 5'h1c;

  localparam logic [5:0]  CtrlReset    = 6'h01;
  localparam logic [8:0]  GainReset    = 9'h13b;
  localparam logic [11:0] LockWinReset = 12'h427;
  localparam logic [15:0] IthrReset    = 16'h0100;
  localparam logic [15:0] VoteReset    = 16'h2010;
  localparam logic [15:0] IlimReset    = 16'h0800;
  localparam logic [15:0] TimeoutReset = 16'h100a;
  localparam logic [15:0] FreqDetReset = 16'hb162;   // off; checked; one 64-word window; Kp 2^11
  localparam logic [15:0] CtleReset    = 16'hc772;   // setting 2; adaptation off; a 7, d 7, m 12 ([3] not kept)

  logic [5:0]  ctrl_q;
  logic [8:0]  gain_q;
  logic [11:0] lock_win_q;
  logic [15:0] ithr_q, vote_q, ilim_q, timeout_q;
  logic [5:0]  force_code_q, code_offset_q;
  logic [7:0]  pthr_q;
  logic        err_clr_q, restart_q, timeout_clr_q, lost_clr_q;
  logic [15:0] freq_det_q;
  logic [15:0] ctle_q;
  logic        ctle_start_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q        <= CtrlReset;
      gain_q        <= GainReset;
      lock_win_q    <= LockWinReset;
      ithr_q        <= IthrReset;
      vote_q        <= VoteReset;
      ilim_q        <= IlimReset;
      timeout_q     <= TimeoutReset;
      force_code_q  <= '0;
      code_offset_q <= '0;
      pthr_q        <= '0;
      freq_det_q    <= FreqDetReset;
      ctle_q        <= CtleReset;
      ctle_start_q  <= 1'b0;
      err_clr_q     <= 1'b0;
      restart_q     <= 1'b0;
      timeout_clr_q <= 1'b0;
      lost_clr_q    <= 1'b0;
    end else begin
      err_clr_q     <= 1'b0;
      restart_q     <= 1'b0;
      timeout_clr_q <= 1'b0;
      lost_clr_q    <= 1'b0;
      ctle_start_q  <= 1'b0;
      if (we_i) begin
        unique case (addr_i)
          AddrCtrl: begin
            ctrl_q    <= wdata_i[5:0];
            err_clr_q <= wdata_i[8];
            restart_q <= wdata_i[9];
          end
          AddrGain:       gain_q        <= wdata_i[8:0];
          AddrLockWin:    lock_win_q    <= wdata_i[11:0];
          AddrLockIthr:   ithr_q        <= wdata_i;
          AddrLockVote:   vote_q        <= wdata_i;
          AddrLockIlim:   ilim_q        <= wdata_i;
          AddrTimeout:    timeout_q     <= wdata_i;
          AddrForceCode:  force_code_q  <= wdata_i[5:0];
          AddrCodeOffset: code_offset_q <= wdata_i[5:0];
          AddrLockPerr:   pthr_q        <= wdata_i[7:0];
          AddrFreqDet:    freq_det_q    <= {wdata_i[15:4], 2'd0, wdata_i[1:0]};
          AddrCtle: begin
            ctle_q       <= {wdata_i[15:4], 1'b0, wdata_i[2:0]};
            ctle_start_q <= wdata_i[3];
          end
          AddrStatus: begin
            timeout_clr_q <= wdata_i[3];
            lost_clr_q    <= wdata_i[4];
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    unique case (addr_i)
      AddrCtrl:       rdata_o = {10'd0, ctrl_q};
      AddrGain:       rdata_o = {7'd0, gain_q};
      AddrLockWin:    rdata_o = {4'd0, lock_win_q};
      AddrLockIthr:   rdata_o = ithr_q;
      AddrLockVote:   rdata_o = vote_q;
      AddrLockIlim:   rdata_o = ilim_q;
      AddrTimeout:    rdata_o = timeout_q;
      AddrForceCode:  rdata_o = {10'd0, force_code_q};
      AddrCodeOffset: rdata_o = {10'd0, code_offset_q};
      AddrLockPerr:   rdata_o = {8'd0, pthr_q};
      AddrStatus:     rdata_o = {4'd0, retries_i, 1'b0, seq_state_i, lost_flag_i, timeout_flag_i,
                                 lock_state_i == 2'd2, lock_state_i};
      AddrCode:       rdata_o = {2'd0, loop_code_i, 2'd0, code_i};
      AddrInteg:      rdata_o = integ_i;
      AddrPrbsErr:    rdata_o = prbs_err_i;
      AddrLockDi:     rdata_o = lock_di_i;
      AddrLockNet:    rdata_o = lock_net_i;
      AddrPhase:      rdata_o = {4'd0, phase_i};
      AddrVote:       rdata_o = {1'b0, late_i, 1'b0, early_i};
      AddrFreqDet:    rdata_o = freq_det_q;
      AddrFdEst:      rdata_o = fd_est_i;
      AddrFdState:    rdata_o = {14'd0, fd_done_i, fd_busy_i};
      AddrCtle:       rdata_o = ctle_q;
      AddrCtleState:  rdata_o = ctle_state_i;
      AddrCtleSpan01: rdata_o = ctle_span01_i;
      AddrCtleSpan23: rdata_o = ctle_span23_i;
      default:        rdata_o = 16'd0;
    endcase
  end

  assign enable_o      = ctrl_q[0];
  assign freeze_o      = ctrl_q[1];
  assign force_o       = ctrl_q[2];
  assign prbs31_o      = ctrl_q[3];
  assign prbs_inv_o    = ctrl_q[4];
  assign any_data_o    = ctrl_q[5];
  assign err_clr_o     = err_clr_q;
  assign restart_o     = restart_q;
  assign kp_shift_o    = gain_q[3:0];
  assign ki_shift_o    = gain_q[7:4];
  assign ki_en_o       = gain_q[8];
  assign win_shift_o   = lock_win_q[3:0];
  assign n_enter_o     = lock_win_q[7:4];
  assign n_exit_o      = lock_win_q[11:8];
  assign ithr_o        = ithr_q;
  assign vthr_o        = vote_q[7:0];
  assign amin_o        = vote_q[15:8];
  assign ilim_o        = ilim_q;
  assign timeout_o     = timeout_q[7:0];
  assign wait_words_o  = timeout_q[15:8];
  assign force_code_o  = force_code_q;
  assign code_offset_o = code_offset_q;
  assign pthr_o        = pthr_q;
  assign timeout_clr_o = timeout_clr_q;
  assign lost_clr_o    = lost_clr_q;
  assign fd_en_o        = freq_det_q[0];
  assign fd_check_o     = freq_det_q[1];
  assign fd_win_shift_o = freq_det_q[7:4];
  assign fd_n_win_o     = freq_det_q[11:8];
  assign fd_kp_shift_o  = freq_det_q[15:12];
  assign ctle_setting_o     = ctle_q[1:0];
  assign ctle_adapt_en_o    = ctle_q[2];
  assign ctle_start_o       = ctle_start_q;
  assign ctle_track_shift_o = ctle_q[7:4];
  assign ctle_dwell_shift_o = ctle_q[11:8];
  assign ctle_max_offset_o  = ctle_q[15:12];

endmodule

`default_nettype wire
