// pl_ctle_adapt: the CTLE's adaptation (CTLE register: adapt_en, a, d, m). Once the loop is phase locked it
// tries the four peaking settings in turn and keeps the one under which the data samplers have the widest
// span of error-free offsets from the loop's code, measured by the logic's own code scan (the data rotators'
// offset, as CODE_OFFSET moves them) and its PRBS checker.
//
// Why a search by the code scan, and not sign-sign votes of the edge samples filtered by the data pattern:
//   with 2x oversampling and a bang-bang loop, the edge samples of different data patterns (a transition after
//   a run against one after an alternation) tell under- from over-equalised only through where the loop's
//   average puts them: the loop centres the edge samplers on the mean crossing of all transitions, and a
//   pattern's early/late bias against that mean is a difference of two averages that the dither (2.5 to 3.5
//   codes each way) and the jitter swamp word by word, so that a filtered vote needs long counts per pattern
//   and a model of which bias is "flat"; and what the specification's rows judge is the width of the error-free
//   eye, which the votes do not measure. The other way would need: a pattern filter on the 80-bit words (runs of
//   two or more before a transition against isolated bits), two vote counters per pattern class, a dead zone
//   against the dither, and a sign rule checked against each channel's pulse response. The code scan measures
//   the quantity that is asked for, with the checker and the data rotators' offset that are already there.
//
// It needs PRBS traffic of the kind the checker expects (CTRL[3], CTRL[4]), as the frequency detector's check
//   does: with CTRL[5] (any data) set it does not start, and a run stops (as below). Error words are the
//   checker's err_word (pl_prbs_check); PRBS_ERR counts the scan's errors as well: clear it (CTRL[8]) after
//   the adaptation before counting errors of the link.
//
// Clock: clk_i (250 MHz); words are counted on word_i (the 125 MHz word enable).
// Start: in Idle, with en_i (CTLE[2]) set, the loop phase locked (locked_i), neither frozen nor forced (hold_i)
//   nor in any-data mode, and no search ended since the last entry into lock (done_o low): at each entry into
//   phase lock in training, or when en_i is set while locked. start_i (CTLE[3], a write-1 pulse) clears
//   done_o, so that a locked loop searches again; it is ignored while a search runs.
// While a search runs (busy_o): the lock detector is held (the scan's error words must not end the lock; the
//   top ORs busy_o into its hold), and the data rotators stand at c + offset_o (c + offset_o + 16) instead of
//   c + CODE_OFFSET; the edge rotators stay on the loop's code c, so the loop keeps tracking (also at
//   +-300 ppm) while the data samplers move. A run stops at once, back to Idle with the manual setting
//   setting_i on setting_o and done_o low, when en_i falls, the loop is frozen or forced, CTRL[5] is set, or
//   the lock is lost (only a clear of the lock detector, a restart, can do that while it is held).
//   CODE_OFFSET should be 0 when a search starts: the data rotators walk from it to offset 0 in the first
//   Track (one code a word), which 2^a words cover only for |CODE_OFFSET| up to about 2^a - 8.
//
// The search, for each setting s = 0, 1, 2, 3:
//   1. Track: drive s, offset 0; let the loop track for 2^a words (a = CTLE[7:4], taken 5..12: the CTLE's
//      delay moves with its setting, and the data rotators walk back to offset 0 from the last setting's
//      scan, up to 17 codes at one code a word, then the slice's and the checker's pipelines, under 32 words).
//   2. Upward: at offset k = 0, 1, 2, ...: count error words over 2^d words (d = CTLE[11:8], taken 4..12),
//      counted from the cycle after the step to k (the step's own effect included: a step that carries the
//      data samplers past the data's crossing into the next bit slips a bit, and the self-synchronising
//      checker sees that slip only as the step's error words, since the next bit's stream is PRBS too; the
//      window's first words, the slice's and the checker's pipelines, still judge samples of the offset
//      before, which was clean); stop
//      at the first k with an error word: hi = k - 1; or at k = m with none: hi = m (m = CTLE[15:12], 0
//      taken as 1). If offset 0 has an error word the span is 0 and the downward scan is skipped.
//   3. Downward: jump to offset -1 (the walk back crosses the crossing that ended the upward scan), wait 64
//      words (the walk of up to 17 codes, the pipelines and the checker's refill, errors not counted), count
//      2^d words at -1, then step to -2, -3, ... as upward: lo = -(k - 1) at the first -k with an error word,
//      or -m.
//   4. span(s) = hi - lo + 1 (0 when offset 0 had errors). The widest wins; on a tie the setting nearer the
//      manual setting setting_i (as it was at the search's start) wins, and of two as near the lower (tried
//      first, the less peaking, less noise boosted) is kept: the scan parts settings only to one code, and
//      the manual setting is the channel's expected one (2 after reset, the middle of the four). Before
//      setting 0 the best is the manual setting with span 0, so when every setting has span 0 the search
//      ends at the manual setting.
//   Then Final: drive the best setting, offset 0, 2^a words of tracking; then done_o, busy_o low (the lock
//   detector released, the data rotators back on CODE_OFFSET). setting_o is the manual setting setting_i
//   (one cycle later) except while a search runs and after one has ended (done_o): the best setting then
//   stands until done_o falls (en_i low, the lock lost, a start pulse), so that training after a loss of
//   lock starts from the manual setting and the search runs again at the next entry into lock. With en_i
//   low the top drives setting_i itself: the logic is cycle for cycle as without the adaptation.
//
// Spans measured so are those of the tracking loop: the loop's dither moves the data samplers with the edge
//   samplers, so a span is narrower than a frozen code scan's of the same eye by about the dither.
//
// Settling (words from the first cycle of busy_o to the fall of busy_o), with A = 2^a, D = 2^d:
//   per setting: Track A, then (n_up + n_down) dwells of D words each (n_up <= m + 1 offsets, n_down <= m), the
//   64-word wait before the downward scan, and one decision cycle an offset and three a setting (at most one
//   cycle more a phase to meet the word strobe); then Final, A.
//     worst (every offset clean to +-m at every setting): 5 A + 4 ((2 m + 1)(D + 1) + 66) words,
//     at the reset values (a 7, d 7, m 12): 5 x 128 + 4 (25 x 129 + 66) = 13,804 words = 110.4 us;
//   the logic bench measures the count on its worst case (benches/logic/tb_logic.cpp, adaptation).
//
// Pipeline: each cycle holds at most one small count (the 13-bit word counter), one 5-bit add (the span) or
//   one 5-bit compare (the best), in separate states.
`default_nettype none

module pl_ctle_adapt (
  input  wire logic        clk_i,
  input  wire logic        rst_ni,
  input  wire logic        word_i,          // the word enable
  input  wire logic        en_i,            // CTLE[2]
  input  wire logic        start_i,         // CTLE[3], one-cycle pulse
  input  wire logic [1:0]  setting_i,       // CTLE[1:0], the manual setting
  input  wire logic [3:0]  track_shift_i,   // a
  input  wire logic [3:0]  dwell_shift_i,   // d
  input  wire logic [3:0]  max_offset_i,    // m
  input  wire logic        locked_i,        // lock state 2
  input  wire logic        hold_i,          // the loop frozen or forced (CTRL[1], CTRL[2])
  input  wire logic        any_data_i,      // CTRL[5]: no PRBS to judge by
  input  wire logic        err_word_i,      // the checker's error word
  output logic      [1:0]  setting_o,       // the setting to drive while en_i
  output logic             busy_o,
  output logic             done_o,
  output logic      [5:0]  offset_o,        // the data rotators' offset while busy_o (two's complement)
  output logic      [4:0]  best_span_o,
  output logic      [19:0] spans_o          // span(s) at [5 s +: 5]
);

  typedef enum logic [2:0] {Idle, Track, Settle, Dwell, Decide, Span, Best, Next} state_t;

  state_t      state_q;
  logic [1:0]  cur_q, s_q, best_q, man_q;
  logic [1:0]  dist_s, dist_best;   // |s_q - man_q| and |best_q - man_q|, for the tie
  logic [4:0]  best_span_q, span_q;
  logic [4:0]  spans_q [4];
  logic        done_q, final_q, neg_q, zero_q, err_q, better_q, nearer_q;
  logic [3:0]  mag_q, hi_q, nlo_q;
  logic [5:0]  off_q;
  logic [12:0] cnt_q;
  logic [3:0]  len_q;        // the current phase lasts 2^len_q words

  logic [3:0]  a_eff, d_eff, m_eff;
  logic        stop, go, phase_end;

  always_comb begin
    a_eff = track_shift_i < 4'd5 ? 4'd5 : (track_shift_i > 4'd12 ? 4'd12 : track_shift_i);
    d_eff = dwell_shift_i < 4'd4 ? 4'd4 : (dwell_shift_i > 4'd12 ? 4'd12 : dwell_shift_i);
    m_eff = max_offset_i == 4'd0 ? 4'd1 : max_offset_i;
    dist_s    = s_q >= man_q ? s_q - man_q : man_q - s_q;
    dist_best = best_q >= man_q ? best_q - man_q : man_q - best_q;
  end

  assign stop      = !en_i || hold_i || any_data_i || !locked_i;
  assign go        = en_i && locked_i && !hold_i && !any_data_i && !done_q && !start_i;
  assign phase_end = cnt_q[len_q];   // 2^len_q word strobes counted since the phase began

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Idle;
      cur_q       <= 2'd2;   // the manual setting's reset value
      s_q         <= 2'd0;
      best_q      <= 2'd0;
      man_q       <= 2'd2;
      nearer_q    <= 1'b0;
      best_span_q <= '0;
      span_q      <= '0;
      for (int i = 0; i < 4; i++) spans_q[i] <= '0;
      done_q      <= 1'b0;
      final_q     <= 1'b0;
      neg_q       <= 1'b0;
      zero_q      <= 1'b0;
      err_q       <= 1'b0;
      better_q    <= 1'b0;
      mag_q       <= '0;
      hi_q        <= '0;
      nlo_q       <= '0;
      off_q       <= '0;
      cnt_q       <= '0;
      len_q       <= '0;
    end else if (state_q != Idle && stop) begin
      state_q <= Idle;
      cur_q   <= setting_i;
      done_q  <= 1'b0;
      off_q   <= '0;
    end else begin
      if (word_i && state_q != Idle) cnt_q <= cnt_q + 13'd1;
      unique case (state_q)
        Idle: begin
          if (!done_q) cur_q <= setting_i;
          if (!en_i || !locked_i || start_i) done_q <= 1'b0;
          if (go) begin
            state_q     <= Track;
            s_q         <= 2'd0;
            cur_q       <= 2'd0;
            best_q      <= setting_i;
            man_q       <= setting_i;
            best_span_q <= '0;
            for (int i = 0; i < 4; i++) spans_q[i] <= '0;
            final_q     <= 1'b0;
            off_q       <= '0;
            cnt_q       <= '0;
            len_q       <= a_eff;
          end
        end
        Track: begin
          if (phase_end) begin
            cnt_q <= '0;
            if (final_q) begin
              state_q <= Idle;
              done_q  <= 1'b1;
            end else begin
              state_q <= Dwell;
              neg_q   <= 1'b0;
              zero_q  <= 1'b0;
              mag_q   <= '0;
              err_q   <= 1'b0;
              len_q   <= d_eff;
            end
          end
        end
        Settle: begin
          if (phase_end) begin
            state_q <= Dwell;
            cnt_q   <= '0;
            err_q   <= 1'b0;
            len_q   <= d_eff;
          end
        end
        Dwell: begin
          if (err_word_i) err_q <= 1'b1;
          if (phase_end) state_q <= Decide;
        end
        Decide: begin
          cnt_q <= '0;
          err_q <= 1'b0;
          if (!neg_q) begin
            if (err_q && mag_q == 4'd0) begin
              zero_q  <= 1'b1;
              state_q <= Span;
            end else if (err_q || mag_q == m_eff) begin
              hi_q    <= err_q ? mag_q - 4'd1 : mag_q;
              neg_q   <= 1'b1;
              mag_q   <= 4'd1;
              off_q   <= 6'h3f;   // -1
              len_q   <= 4'd6;    // 64 words, errors not counted
              state_q <= Settle;
            end else begin
              mag_q   <= mag_q + 4'd1;
              off_q   <= off_q + 6'd1;
              state_q <= Dwell;
            end
          end else begin
            if (err_q || mag_q == m_eff) begin
              nlo_q   <= err_q ? mag_q - 4'd1 : mag_q;
              state_q <= Span;
            end else begin
              mag_q   <= mag_q + 4'd1;
              off_q   <= off_q - 6'd1;
              state_q <= Dwell;
            end
          end
        end
        Span: begin
          span_q  <= zero_q ? 5'd0 : {1'b0, hi_q} + {1'b0, nlo_q} + 5'd1;
          nearer_q <= dist_s < dist_best;   // s_q, best_q and man_q hold until Next: the tie's order, a cycle early
          off_q   <= '0;
          state_q <= Best;
        end
        Best: begin
          spans_q[s_q] <= span_q;
          better_q     <= span_q > best_span_q || (span_q == best_span_q && nearer_q);
          state_q      <= Next;
        end
        Next: begin
          if (better_q) begin
            best_q      <= s_q;
            best_span_q <= span_q;
          end
          cnt_q   <= '0;
          len_q   <= a_eff;
          state_q <= Track;
          if (s_q == 2'd3) begin
            final_q <= 1'b1;
            cur_q   <= better_q ? s_q : best_q;
          end else begin
            s_q   <= s_q + 2'd1;
            cur_q <= s_q + 2'd1;
          end
        end
        default: state_q <= Idle;
      endcase
    end
  end

  assign setting_o   = cur_q;
  assign busy_o      = state_q != Idle;
  assign done_o      = done_q;
  assign offset_o    = off_q;
  assign best_span_o = best_span_q;
  assign spans_o     = {spans_q[3], spans_q[2], spans_q[1], spans_q[0]};

endmodule

`default_nettype wire
