// periodlock_logic: the receive CDR's digital loop (top). It takes the slice's 40 data and 40 edge bits a
// ck250 cycle, builds 80-bit words at 125 MHz, decides early or late on every data/edge pair (Alexander),
// votes once a word, filters the votes in a second-order loop and drives the four rotators' 64 control lines;
// beside the loop it judges lock, brings the loop up from reset, and generates and checks PRBS7/PRBS31.
//
// Clock: clk_i = ck250 (250 MHz) from the slice's div5; every flop runs on it. The 125 MHz word rate is an
//   enable (word_en_o, high every second clk_i cycle), not a clock.
// Reset: rst_ni is the port's reset (active low). It asserts every flop asynchronously and is released
//   synchronously through a two-flop synchroniser (pl_reset_sync) on clk_i. The same port reset drives the
//   slice's rstn: div5 makes no ck250 while rstn is low, so the logic cannot release the slice; once rstn rises
//   ck250 starts, and the logic leaves reset on its second ck250 edge. Every flop has a reset.
//
// Blocks (one module a file): pl_word_builder -> pl_phase_detector -> pl_loop_filter -> four
//   pl_rotator_decoder; pl_lock_detector and pl_sequencer around the loop (the detector held, as the
//   sequencer is, while the loop is frozen or forced); pl_prbs_gen, pl_prbs_check;
//   pl_regs (the register map is in its header and in docs/interfaces.md); pl_arith_pkg holds the prefix
//   adders of the loop, the lock detector and the checker; pl_freq_detector, the frequency detector, beside
//   the loop (FREQ_DET, off after reset); the CTLE's peaking lines ctle_o (CTLE register, below).
//
// Rotator codes: the loop's code c is the edge rotators' base: rotator 1 stands at c + 8, rotator 3 at
//   c + 24; the data rotators 0 and 2 at c + o and c + o + 16, o = CODE_OFFSET (0 after reset). Each decoder
//   walks to its target one code a word (two clk_i cycles across an octant boundary). code_o is rotator 0's
//   code; rot_o[16 r +: 16] = {t7..t0, sb3..sb0, sa3..sa0} of rotator r.
//
// Latency, word to code: let clk_i edge n register the later 40 bits of a word (data_i, edge_i into the
//   word builder's input registers). Edge n + 1: the 80-bit word and word_en_o; n + 2: the phase detector's
//   group counts; n + 3: its sums; n + 4: the vote; n + 5: the loop's code and integrator; n + 6: the
//   rotators' targets; n + 7: rot_o (the second half of a boundary step at n + 8). So rot_o answers a word
//   6 clk_i cycles (24 ns, 3 words) after word_en_o rises and 7 edges (28 ns) after its last bits are
//   registered; the slice adds its own sampler-to-deserialiser delay. The stages are there for timing at
//   250 MHz: each holds at most one adder or one 8-input count.
//
// The loop's equations (pl_loop_filter): each word, with the vote v in {-1, 0, +1},
//     I <- sat(I + Ki v),   phase accumulator c + P/4096 <- c + P/4096 + (I + Kp v)/4096,
//   the code moving by at most one code a word. Units: a code is 6.25 ps = 1/16 UI; I in 2^-12 code a word,
//   1 LSB = 781.25 ppm / 4096 = 0.1907 ppm (one code a word, 6.25 ps in 8 ns, is 781.25 ppm).
//
// Default gains and why (GAIN reset: kp_shift 11, ki_shift 3, ki_en 1):
//   - Drift to hold: at +-300 ppm the data move 80 UI x 300e-6 = 0.024 UI = 0.384 code a word, so the
//     integrator must reach 0.384 x 4096 = 1573 LSB; it saturates at 4095 (just under one code a word).
//   - Kp = 2^11 = 0.5 code a vote, set by the jitter tolerance at 400 kHz (1.0 UIpp asked). With the
//     integrator holding the drift, the proportional path can move the phase Kp a word against the jitter:
//     a path of slew s follows A_pp = s (1/16 UI) f_upd / (pi f_j), f_upd = 125 MHz, at 400 kHz
//     s x 6.22 UIpp (the rotator's own bound, s = 1 code a word: 6.22 UIpp). A bang-bang path reaches only
//     part of that: its votes split as soon as it follows. On the link model (model/ at commit b3516cb,
//     built against this logic, with its hand-made design-time parameters tests/cases/handmade_tt.params,
//     not a corner's measured figures; the model states rj_ps_rms 0.58 and noise_mv_rms 1.0; 1e6 PRBS31
//     bits a trial at +300 ppm, bisection, `linkmodel --case jtol --sj-hz 4e5 --regs 1=GAIN`):
//     kp_shift 10, ki_shift 2 gave 0.78 UIpp at 400 kHz, short of the 1.0 asked; kp_shift 11, ki_shift 2
//     1.64 UIpp; the defaults kp_shift 11, ki_shift 3 1.93 UIpp (and 0.68 UIpp at 20 MHz). These are model
//     estimates at that model's stated jitter and noise; they set the default, they are not the
//     specification's rows, which the model's own bench measures at each corner's parameters.
//     Kp also sets the dither: with a loop delay D of about 5 to 7 words (the word itself, this logic's 3
//     words from word_en_o to rot_o, and the slice's), the code swings about Kp D = 2.5 to 3.5 codes each
//     way (16 to 22 ps). And I + Kp must stay below
//     one code a word for the loop to keep off the slew limit: 0.384 + 0.5 = 0.884 at 300 ppm; the loop
//     tracks with slew in reserve up to 781 x (1 - 0.5) = 391 ppm (LOCK_ILIM 2048), beyond the +-300 ppm
//     asked; beyond that the lock detector does not enter phase lock (once locked, only PRBS error words or
//     the integrator at its 4095 saturation end the lock: jitter that the loop tracks may take I past
//     LOCK_ILIM and the code to its slew limit for a while; see "Lock under jitter" below).
//   - Ki = 2^3 = 8 LSB a vote, so that Kp / Ki = 256 words (2.05 us): while the phase is tracked, the net
//     vote fraction is (drift - I) / Kp, so I approaches the drift as exp(-n Ki / Kp). From reset at 300 ppm
//     (Kp above the drift, so the phase is tracked at once), I closes 1573 LSB to within 100 LSB in
//     256 ln(15.7) = 705 words; the lock detector then needs its windows (2 x 128 words to settle, 2 x 128 to
//     lock, on 128-word boundaries): about 1,000 to 1,250 words, 8 to 10 us, against the 20 us (2,500 words)
//     asked; the link-model run above locked at +-300 ppm in 6.3 us (and counted 0 errors in 1e7 PRBS31
//     bits of its drift case at +300 ppm), and the logic bench's ideal-sampler loop locked in 6.3 us.
//     The time-out (TIMEOUT reset 10 x 256 = 2,560 words, 20.48 us) sits just beyond.
//     Stability: over a dither half-cycle of D = 6 words the integral path adds Ki D^2 / 2 = 144 LSB of phase
//     against Kp D = 12288 from the proportional path, a ratio of about 85: inside the dither the loop acts
//     as a first-order bang-bang loop, as a second-order bang-bang loop must to stay stable.
//   - At 1,000 ppm the data move 1.28 codes a word, beyond the one code a word the loop may move: the phase
//     slips, and the loop either runs its integrator to the 4095 limit (beyond LOCK_ILIM, the slew limit
//     cut) or, with its few words of delay, settles at a wrong rate at which the phase slips through the unit
//     interval every few words while the votes still balance (with the votes alone, CTRL[5], the link-model
//     run above called -800 ppm locked after 4.26 us; the logic bench's ideal-sampler loop, with kp_shift
//     10 and an earlier cut of this logic, +-1,000 ppm). A
//     slipping loop drops or repeats bits, so the lock detector also asks for a clean PRBS window
//     (pl_lock_detector): it never reaches phase lock, and the sequencer times out, raises its flag and
//     trains again.
//   - Lock under jitter: the lock detector enters phase lock on the votes, the integrator and the PRBS window,
//     but once locked (Track) it ends the lock only on PRBS error words or the integrator at its saturation
//     (pl_lock_detector), and the sequencer's time-out acts in Train alone, so jitter that the loop tracks
//     neither drops the lock nor clears the loop. Before this cut, under 400 kHz jitter the net vote of a
//     window passed 2 vthr, lock dropped and the Train time-out cleared the loop: 1.47 to 1.52 UIpp at
//     400 kHz (the review, tree of commit 7220fcd). With this logic (commit 90b4284; link model, 300 ppm,
//     10^7 PRBS31 bits a trial, seed 1, the model bench's parameters of each corner in the clean-clone CI
//     run of commit 9e713d0; docs/plots/model_plots.sh): 3.31, 3.31, 3.28 and 3.28 UIpp at 400 kHz (tt,
//     slow, slow_cold, fast), 87 % of the slew bound 3.83; 33 to 35 UIpp at 40 kHz (slew bound 38.3); 0.60
//     to 0.73 UIpp at 20 MHz. Between 4 and 10 MHz the loop, with its latency, amplifies the jitter: 0.41 to
//     0.48 UIpp at 4 MHz, under the 0.61 to 0.80 UIpp of the same loop frozen (0 ppm), though above the slew
//     bound there (0.38). Lock from reset (+300 / -300 ppm): 6.30 / 7.33 us at tt, 6.30 / 6.31 us at the
//     other corners; at +-1,000 ppm no lock and the time-out flag at 20.6 us, as before.
//
// Frequency detector (pl_freq_detector; FREQ_DET[0], off after reset, when the logic is cycle for cycle the
//   logic without it). On, it runs at each start of training: it counts the loop's code steps over
//   2^FREQ_DET[7:4]-word windows and presets the integrator with the rate that the code followed; a window
//   in whose second half the PRBS checker saw an error (FREQ_DET[1]; not with CTRL[5]) does not count, and
//   the next starts from a preset of +3072, -3072 or 0 in turn (a false lock's way out); while it acquires,
//   the loop's Kp is 2^FREQ_DET[15:12] and the lock detector is held cleared (lock_clear); one cycle after the preset of its
//   FREQ_DET[11:8]-th counted window it hands off, and the loop and the lock detector go on from the preset
//   integrator as without the detector. On the link model (the model bench's parameters of the four corners
//   in the clean-clone CI run of commit 9e713d0, seed 1, `linkmodel --case lock`; the registers of
//   benches/model/run.sh; trees of commits a28ed00 and, after the merge of this cut's lock detector,
//   3e73562 and 7e17291, the same figures):
//     - +-300 ppm, FREQ_DET 0xb163 (one checked 64-word window at Kp 2^11), LOCK_WIN 0x0425 and LOCK_VOTE
//       0x0810 (32-word lock windows, the fewest voting words scaled with them): phase lock after 1.711 /
//       1.713 us at +300 / -300 ppm at every corner (1.712 us at 0 ppm), against 6.302 / 6.306 to 7.330 us
//       with the reset registers; over ten far-end start phases (--tx-shift-ps 0 to 90) 1.711 to 1.969 us,
//       every run locked. With those lock windows but the detector off, tt and +300 ppm locked after 1.951
//       us with I at 944 LSB of the 1,573 that the drift needs (the short windows bound the rate loosely);
//     - +-700 ppm (3,670 LSB in I: beyond the reset LOCK_ILIM's 2,048, and with the reset Kp of 2,048 past
//       one code a word on every up vote, which the lock detector takes for slew): FREQ_DET 0xc163 (one
//       checked 64-word window at Kp 2^12), GAIN 0x0138 (Kp 2^8 once handed off, so I + Kp = 3,926 <
//       4,096) and LOCK_ILIM 0x0f00 (3,840, 732 ppm): lock after 4.781 / 4.787 us at every corner, 4.781 to
//       10.936 us over the ten start phases, every run locked; without the detector (GAIN 0x0138, LOCK_ILIM
//       0x0f00) no lock at any corner by the time-out: with Kp 2^8 the loop slips from I = 0 and its
//       integrator gains too little a window;
//     - +1,000 ppm, beyond the slew: no lock and the time-out flag at 20.615 us at every corner, with the
//       detector off (reset registers) and on (FREQ_DET 0xc163 with every register above).
//
// CTLE adaptation (pl_ctle_adapt; CTLE[2], off after reset, when the logic is cycle for cycle the logic
//   without it: ctle_o carries CTLE[1:0], the data rotators CODE_OFFSET, the lock detector is held only by a
//   freeze or a force). On, at each entry into phase lock it searches the four peaking settings by the
//   logic's own code scan while the loop tracks: it owns the data rotators' offset (a mux in place of
//   CODE_OFFSET, not an adder in the target path) and holds the lock detector while it runs (its header has
//   the search, the tie rule and the settling count); ctle_o then carries its setting. CTLE_STATE and
//   CTLE_SPAN01/23 read it back.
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
  output logic             word_en_o,
  output logic      [2:0]  ctle_o
);

  logic rst_n;
  pl_reset_sync u_reset (.clk_i, .rst_ni, .rst_no(rst_n));

  // registers
  logic        enable, freeze, force_code, prbs31, prbs_inv, any_data, err_clr, restart, ki_en;
  logic [3:0]  kp_shift, ki_shift, win_shift, n_enter, n_exit;
  logic [15:0] ithr, ilim;
  logic [7:0]  vthr, amin, timeout_words, wait_words, pthr;
  logic [5:0]  force_value, code_offset;
  logic        timeout_clr, lost_clr;
  logic        fd_en, fd_check;
  logic [3:0]  fd_win_shift, fd_n_win, fd_kp_shift;
  logic [1:0]  ctle_setting;
  logic        ctle_adapt_en, ctle_start;
  logic [3:0]  ctle_track_shift, ctle_dwell_shift, ctle_max_offset;
  // the CTLE's adaptation (pl_ctle_adapt, below)
  logic [1:0]  ctle_drive, adapt_setting;
  logic        adapt_busy, adapt_done;
  logic [5:0]  adapt_offset;
  logic [4:0]  adapt_best_span;
  logic [19:0] adapt_spans;
  logic [15:0] ctle_state, ctle_span01, ctle_span23;
  logic [2:0]  ctle_q;

  // word builder and phase detector
  logic [79:0] data_word, edge_word;
  logic        word_en;
  logic        vote_valid, vote_next, vote_up, vote_down;
  logic [6:0]  early_cnt, late_cnt;

  pl_word_builder u_words (
    .clk_i, .rst_ni(rst_n), .data_i, .edge_i,
    .data_word_o(data_word), .edge_word_o(edge_word), .word_en_o(word_en)
  );

  pl_phase_detector u_pd (
    .clk_i, .rst_ni(rst_n), .word_en_i(word_en), .data_word_i(data_word), .edge_word_i(edge_word),
    .vote_valid_o(vote_valid), .vote_next_o(vote_next), .up_o(vote_up), .down_o(vote_down),
    .early_cnt_o(early_cnt), .late_cnt_o(late_cnt)
  );

  // loop
  logic        loop_run, loop_clear, seq_hold, lock_clear;
  logic [5:0]  loop_code;
  logic signed [15:0] integ;
  logic [12:0] phase;
  logic        upd, upd_up, upd_down, slew;

  assign seq_hold = freeze | force_code;

  // frequency detector (FREQ_DET; off after reset): while it acquires (fd_busy) the loop runs with the
  // detector's proportional gain and the lock detector is held cleared; it presets the integrator
  logic        fd_busy, fd_done, fd_preset, seq_lock_clear;
  logic        prbs_err_word;   // the PRBS checker's error word (pl_prbs_check, below)
  logic signed [15:0] fd_preset_value, fd_est;
  logic [3:0]  loop_kp_shift;

  assign loop_kp_shift = fd_busy ? fd_kp_shift : kp_shift;
  assign lock_clear    = seq_lock_clear | fd_busy;

  pl_freq_detector u_fd (
    .clk_i, .rst_ni(rst_n), .en_i(fd_en), .arm_i(seq_lock_clear), .run_i(loop_run & ~seq_hold), .upd_i(upd),
    .vote_next_i(vote_next), .code_i(loop_code), .win_shift_i(fd_win_shift), .n_win_i(fd_n_win),
    .check_i(fd_check & ~any_data), .err_word_i(prbs_err_word),
    .preset_o(fd_preset), .preset_value_o(fd_preset_value), .busy_o(fd_busy), .done_o(fd_done), .est_o(fd_est)
  );

  pl_loop_filter u_loop (
    .clk_i, .rst_ni(rst_n), .vote_valid_i(vote_valid), .vote_next_i(vote_next), .up_i(vote_up), .down_i(vote_down),
    .kp_shift_i(loop_kp_shift), .ki_shift_i(ki_shift), .ki_en_i(ki_en),
    .run_i(loop_run & ~freeze), .clear_i(loop_clear), .force_i(force_code), .force_code_i(force_value),
    .preset_i(fd_preset), .preset_value_i(fd_preset_value),
    .code_o(loop_code), .integ_o(integ), .phase_o(phase), .upd_o(upd), .up_o(upd_up), .down_o(upd_down),
    .slew_o(slew)
  );

  // decoders: data rotators 0 and 2 at c + offset (+16), edge rotators 1 and 3 at c + 8 and c + 24. The
  // targets are registered (for timing), so the decoders step one cycle after the loop's update strobe.
  logic [5:0] target_q [4];
  logic [5:0] rot_code [4];
  logic       step_q;
  logic [5:0] data_offset;

  // while the CTLE's adaptation scans (adapt_busy), its offset replaces CODE_OFFSET (a mux, not an adder)
  assign data_offset = adapt_busy ? adapt_offset : code_offset;

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      target_q[0] <= 6'd0;
      target_q[1] <= 6'd8;
      target_q[2] <= 6'd16;
      target_q[3] <= 6'd24;
      step_q      <= 1'b0;
    end else begin
      target_q[0] <= loop_code + data_offset;
      target_q[1] <= loop_code + 6'd8;
      target_q[2] <= loop_code + data_offset + 6'd16;
      target_q[3] <= loop_code + 6'd24;
      step_q      <= upd;
    end
  end

  pl_rotator_decoder #(.Reset(6'd0)) u_rot0 (
    .clk_i, .rst_ni(rst_n), .step_i(step_q), .target_i(target_q[0]), .lines_o(rot_o[15:0]), .code_o(rot_code[0])
  );
  pl_rotator_decoder #(.Reset(6'd8)) u_rot1 (
    .clk_i, .rst_ni(rst_n), .step_i(step_q), .target_i(target_q[1]), .lines_o(rot_o[31:16]), .code_o(rot_code[1])
  );
  pl_rotator_decoder #(.Reset(6'd16)) u_rot2 (
    .clk_i, .rst_ni(rst_n), .step_i(step_q), .target_i(target_q[2]), .lines_o(rot_o[47:32]), .code_o(rot_code[2])
  );
  pl_rotator_decoder #(.Reset(6'd24)) u_rot3 (
    .clk_i, .rst_ni(rst_n), .step_i(step_q), .target_i(target_q[3]), .lines_o(rot_o[63:48]), .code_o(rot_code[3])
  );

  // lock detector and sequencer
  logic [1:0]  lock_state, seq_state;
  logic [15:0] lock_di, lock_net;
  logic        timeout_flag, lost_flag;
  logic [3:0]  retries;

  pl_lock_detector u_lock (
    .clk_i, .rst_ni(rst_n), .clear_i(lock_clear), .hold_i(seq_hold | adapt_busy), .upd_i(upd), .up_i(upd_up), .down_i(upd_down),
    .slew_i(slew), .integ_i(integ), .win_shift_i(win_shift), .enter_i(n_enter), .exit_i(n_exit),
    .ithr_i(ithr), .vthr_i(vthr), .amin_i(amin), .ilim_i(ilim), .err_word_i(prbs_err_word),
    .any_data_i(any_data), .pthr_i(pthr), .state_o(lock_state), .last_di_o(lock_di), .last_net_o(lock_net)
  );

  pl_sequencer u_seq (
    .clk_i, .rst_ni(rst_n), .word_i(upd), .enable_i(enable), .restart_i(restart), .hold_i(seq_hold),
    .lock_state_i(lock_state), .timeout_i(timeout_words), .wait_words_i(wait_words),
    .flag_clr_i(timeout_clr), .lost_clr_i(lost_clr),
    .run_o(loop_run), .clear_o(loop_clear), .lock_clear_o(seq_lock_clear), .timeout_o(timeout_flag),
    .lost_o(lost_flag), .retries_o(retries), .state_o(seq_state)
  );

  // PRBS
  logic [15:0] prbs_err;

  pl_prbs_gen u_gen (
    .clk_i, .rst_ni(rst_n), .word_en_i(word_en), .sel31_i(prbs31), .prbs_o
  );

  pl_prbs_check u_chk (
    .clk_i, .rst_ni(rst_n), .word_en_i(word_en), .data_word_i(data_word), .sel31_i(prbs31),
    .invert_i(prbs_inv), .clear_i(err_clr), .err_o(prbs_err),
    .err_word_o(prbs_err_word)
  );

  // CTLE peaking (CTLE register): the setting s drives the thermometer lines pk1..pk3 (ctle_o[0] = pk1):
  // pk1..pk_s high, the others low. With CTLE[2] (adapt_en) the setting is pl_ctle_adapt's (its header has the
  // search); without it CTLE[1:0], and the adaptation is idle: no hold, no offset, the logic as without it.

  pl_ctle_adapt u_adapt (
    .clk_i, .rst_ni(rst_n), .word_i(word_en), .en_i(ctle_adapt_en), .start_i(ctle_start),
    .setting_i(ctle_setting), .track_shift_i(ctle_track_shift), .dwell_shift_i(ctle_dwell_shift),
    .max_offset_i(ctle_max_offset), .locked_i(lock_state == 2'd2), .hold_i(seq_hold), .any_data_i(any_data),
    .err_word_i(prbs_err_word), .setting_o(adapt_setting), .busy_o(adapt_busy), .done_o(adapt_done),
    .offset_o(adapt_offset), .best_span_o(adapt_best_span), .spans_o(adapt_spans)
  );

  assign ctle_drive  = ctle_adapt_en ? adapt_setting : ctle_setting;
  assign ctle_state  = {3'd0, adapt_best_span, 4'd0, adapt_done, adapt_busy, ctle_drive};
  assign ctle_span01 = {3'd0, adapt_spans[9:5], 3'd0, adapt_spans[4:0]};
  assign ctle_span23 = {3'd0, adapt_spans[19:15], 3'd0, adapt_spans[14:10]};

  // registered, so that the lines leave the logic from flops
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) ctle_q <= 3'b011;   // setting 2, the reset setting
    else        ctle_q <= {ctle_drive == 2'd3, ctle_drive >= 2'd2, ctle_drive != 2'd0};
  end
  assign ctle_o = ctle_q;

  // registers
  pl_regs u_regs (
    .clk_i, .rst_ni(rst_n), .we_i(reg_we_i), .addr_i(reg_addr_i), .wdata_i(reg_wdata_i),
    .rdata_o(reg_rdata_o),
    .enable_o(enable), .freeze_o(freeze), .force_o(force_code), .prbs31_o(prbs31), .prbs_inv_o(prbs_inv),
    .any_data_o(any_data),
    .err_clr_o(err_clr), .restart_o(restart), .kp_shift_o(kp_shift), .ki_shift_o(ki_shift),
    .ki_en_o(ki_en), .win_shift_o(win_shift), .n_enter_o(n_enter), .n_exit_o(n_exit), .ithr_o(ithr),
    .vthr_o(vthr), .amin_o(amin), .ilim_o(ilim), .timeout_o(timeout_words), .wait_words_o(wait_words),
    .force_code_o(force_value), .code_offset_o(code_offset), .pthr_o(pthr), .timeout_clr_o(timeout_clr),
    .lost_clr_o(lost_clr),
    .fd_en_o(fd_en), .fd_check_o(fd_check), .fd_win_shift_o(fd_win_shift), .fd_n_win_o(fd_n_win), .fd_kp_shift_o(fd_kp_shift),
    .fd_est_i(fd_est), .fd_busy_i(fd_busy), .fd_done_i(fd_done),
    .ctle_setting_o(ctle_setting), .ctle_adapt_en_o(ctle_adapt_en), .ctle_start_o(ctle_start),
    .ctle_track_shift_o(ctle_track_shift), .ctle_dwell_shift_o(ctle_dwell_shift),
    .ctle_max_offset_o(ctle_max_offset),
    .ctle_state_i(ctle_state), .ctle_span01_i(ctle_span01), .ctle_span23_i(ctle_span23),
    .lock_state_i(lock_state), .timeout_flag_i(timeout_flag), .lost_flag_i(lost_flag),
    .seq_state_i(seq_state), .retries_i(retries), .code_i(rot_code[0]), .loop_code_i(loop_code),
    .integ_i(integ), .prbs_err_i(prbs_err), .lock_di_i(lock_di), .lock_net_i(lock_net),
    .phase_i(phase[11:0]), .early_i(early_cnt), .late_i(late_cnt)
  );

  assign code_o       = rot_code[0];
  assign lock_state_o = lock_state;
  assign locked_o     = lock_state == 2'd2;
  assign timeout_o    = timeout_flag;
  assign integ_o      = integ;
  assign prbs_err_o   = prbs_err;
  assign word_en_o    = word_en;

  // rot_code[1..3] are the edge and second data rotators' codes, kept for debug and simulation
  logic unused;
  assign unused = ^{rot_code[1], rot_code[2], rot_code[3], phase[12]};

endmodule

`default_nettype wire
