// tb_logic: the logic's self-checking Verilated bench (the harness tb_logic.sv: the top periodlock_logic and,
// beside it, one rotator decoder, one loop filter and one phase detector on their own ports).
//
// It checks, each against values worked out by hand in the comments below:
//   decoder   the lines of codes 0, 7, 8, 9, 15, 16, 33, 63 on all four rotators (rotator r at c + 8 r), and the
//             two-cycle steps across selector boundaries in both directions;
//   lines     on every clk_i cycle of every test, for the top's four rotators and the lone decoder: each line
//             group well formed, one thermometer line moving at a time, a selector moving only while its half
//             carries no current, the phase moving at most one code in two cycles;
//   loop      code, integrator and phase residual after stated vote sequences, from the gains;
//   detector  early, late, none, ties and words without transitions;
//   lock      the lock detector's states on constructed windows: the counts and thresholds of its hysteresis,
//             slew events, PRBS error words, the integrator's drift and limit, too few votes, clear;
//   PRBS      the generator against an independent recurrence, zero errors on clean PRBS7 and PRBS31, the count
//             for injected flips, inversion and saturation;
//   freq det the frequency detector alone on hand-worked windows (its counts, presets, limits, clamps, the
//             hand-off), the loop filter's preset input, and in the whole logic: off as without it, on with
//             its presets in the integrator, the lock detector held and the hand-off;
//   registers reset values, write and read back, write-1-to-clear;
//   ctle      the manual setting's thermometer lines on ctle_o (and their one-edge latency); the adaptation
//             (pl_ctle_adapt) on the ideal-sampler loop with a synthetic error window per setting and offset:
//             best first, best last, a tie, offset 0 with errors at a setting, every setting failing, m
//             clamping the spans, +-300 ppm, the words count against the header's bound on its worst case,
//             a start pulse, a freeze that stops it, and adapt_en 0 leaving the logic as it is, cycle for cycle;
//   top       the vote's polarity through the whole logic, freeze, and the sequencer's time-out on a stream
//             without transitions;
//   ideal-sampler loop: the logic closed around an ideal sampler in this file (no channel, no rotator table,
//             1 ps rms Gaussian jitter on each sampling instant): lock at 0 and +-300 ppm, no PRBS error after
//             lock, and the 1,000 ppm case that must time out. The link model's cases are run by run.sh.
//   and, each worked by hand beside it: the loop filter's shift clamp (shifts 13..15 taken as 12) and its
//             -4096 cases; the decoder's tie at a difference of 32; the register map, table-driven (every rw
//             register with eight patterns and its reserved bits, no aliasing, read-only and unused
//             addresses ignoring writes); the word builder's bit order and latency; the loop's 7-edge
//             word-to-code latency through the whole logic.
// Prints one line a check ("ok" or "FAIL"), then "N passed, N failed" (run.sh adds the failures to its
// own); exits 1 on a failed check. No line of it has the form "name = number": the bench's figures are
// printed by run.sh alone.
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vtb_logic.h"
#include "verilated.h"

namespace {

int g_pass = 0, g_fail = 0;

void check(bool ok, const std::string& name, const std::string& detail = "") {
    (ok ? g_pass : g_fail)++;
    std::printf("%s %s%s%s\n", ok ? "ok  " : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
}

std::string hex(uint64_t v) {
    char b[32];
    std::snprintf(b, sizeof b, "0x%llx", static_cast<unsigned long long>(v));
    return b;
}

// ---- an 80-bit word, bit 0 first in time
struct Word80 {
    std::array<int, 80> b{};
};

// ---- the line convention, for the invariant checks only (the expected values are the hand-worked tables)
// lines = {t7..t0, sb3..sb0, sa3..sa0}; A at sa i: i x 100 ps, B at sb i: 50 + i x 100 ps; w = lines high of t.
struct Lines {
    int sa = -1, sb = -1, w = -1;
    bool valid = false;
};

Lines parse(unsigned l) {
    Lines r;
    unsigned sa = l & 0xF, sb = (l >> 4) & 0xF, t = (l >> 8) & 0xFF;
    auto onehot = [](unsigned x) -> int {
        for (int i = 0; i < 4; ++i)
            if (x == (1u << i)) return i;
        return -1;
    };
    r.sa = onehot(sa);
    r.sb = onehot(sb);
    int w = 0;
    while (w < 8 && (t >> w) & 1u) ++w;
    bool thermo = (t >> w) == 0;
    r.w = w;
    r.valid = r.sa >= 0 && r.sb >= 0 && thermo;
    return r;
}

// Ideal interpolation: A + (B - A) w / 8, B - A taken the short way (+-50 ps between adjacent phases).
double phase_ps(const Lines& l) {
    double a = l.sa * 100.0, b = 50.0 + l.sb * 100.0;
    double d = b - a;
    while (d > 200) d -= 400;
    while (d <= -200) d += 400;
    double p = a + d * l.w / 8.0;
    while (p < 0) p += 400;
    while (p >= 400) p -= 400;
    return p;
}

double wrap200(double d) {
    while (d > 200) d -= 400;
    while (d <= -200) d += 400;
    return d;
}

// Watches one rotator's lines cycle by cycle. Rules: the lines well formed; one line moving in a cycle at
// most (one thermometer line, or one selector pair's move); sa moving only at w = 8 (A without current), sb
// only at w = 0; the phase moving by 0 or one code (6.25 ps) a cycle; and at most one code a word: two
// phase moves one cycle apart only when the first is the second half of a downward boundary step (a selector
// moved the cycle before it; the phase of such a step moves in its second cycle), and over any stretch of
// the last 32 moves no more than one move for every two cycles plus that one.
struct LineWatch {
    std::string name;
    unsigned prev = 0;
    bool started = false;
    long cycle = 0, last_sel_move = -100;
    std::deque<long> moves;
    long violations = 0;
    std::string first;
    void note(const std::string& what) {
        if (violations++ == 0) first = what;
    }
    void see(unsigned l) {
        ++cycle;
        Lines c = parse(l);
        if (!c.valid) note(name + ": malformed lines " + hex(l) + " at cycle " + std::to_string(cycle));
        if (started && l != prev) {
            Lines p = parse(prev);
            unsigned dt = ((prev ^ l) >> 8) & 0xFF, dsa = (prev ^ l) & 0xF, dsb = ((prev ^ l) >> 4) & 0xF;
            int nt = __builtin_popcount(dt);
            if (nt > 1) note(name + ": " + std::to_string(nt) + " thermometer lines moved at once, " + hex(prev) + " -> " + hex(l));
            if (nt && (dsa || dsb)) note(name + ": a thermometer and a selector line moved together, " + hex(prev) + " -> " + hex(l));
            if (dsa && dsb) note(name + ": both selectors moved together, " + hex(prev) + " -> " + hex(l));
            // A carries (8 - w)/8: sa may move only at w = 8; B carries w/8: sb only at w = 0
            if (dsa && !(p.w == 8 && c.w == 8)) note(name + ": sa moved while A carried current, " + hex(prev) + " -> " + hex(l));
            if (dsb && !(p.w == 0 && c.w == 0)) note(name + ": sb moved while B carried current, " + hex(prev) + " -> " + hex(l));
            if (dsa || dsb) last_sel_move = cycle;
            if (c.valid && p.valid) {
                double d = wrap200(phase_ps(c) - phase_ps(p));
                if (std::fabs(d) > 1e-9) {
                    if (std::fabs(std::fabs(d) - 6.25) > 1e-9) note(name + ": phase step of " + std::to_string(d) + " ps");
                    if (!moves.empty() && cycle - moves.back() < 2 && last_sel_move != cycle - 2)
                        note(name + ": phase moved in two successive cycles, not after a downward boundary step");
                    moves.push_back(cycle);
                    if (moves.size() > 32) moves.pop_front();
                    long n = 0;
                    for (auto it = moves.rbegin(); it != moves.rend(); ++it) {
                        ++n;  // moves in [*it, cycle]
                        if (n > (cycle - *it) / 2 + 2) {
                            note(name + ": " + std::to_string(n) + " phase moves in " + std::to_string(cycle - *it + 1) + " cycles");
                            break;
                        }
                    }
                }
            }
        }
        prev = l;
        started = true;
    }
};

// ---- the bench
struct Bench {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vtb_logic> m{new Vtb_logic(ctx.get())};
    std::array<LineWatch, 4> top_watch{{{"rotator 0"}, {"rotator 1"}, {"rotator 2"}, {"rotator 3"}}};
    LineWatch dec_watch{"lone decoder"};
    long cycles = 0;
    bool watching = true;  // off while reset is held: reset may move the lines in any way

    Bench() {
        m->clk_i = 0;
        m->rst_ni = 1;
        idle_inputs();
        m->eval();
    }
    ~Bench() { m->final(); }

    void idle_inputs() {
        m->data_i = 0;
        m->edge_i = 0;
        m->reg_we_i = 0;
        m->reg_addr_i = 0;
        m->reg_wdata_i = 0;
        m->dec_step_i = 0;
        m->dec_target_i = 0;
        m->lf_valid_i = 0;
        m->lf_next_i = 0;
        m->lf_up_i = 0;
        m->lf_down_i = 0;
        m->lf_kp_shift_i = 11;  // the defaults of GAIN
        m->lf_ki_shift_i = 3;
        m->lf_ki_en_i = 1;
        m->lf_run_i = 1;
        m->lf_clear_i = 0;
        m->lf_force_i = 0;
        m->lf_force_code_i = 0;
        m->pd_word_en_i = 0;
        for (int i = 0; i < 3; ++i) m->pd_data_i[i] = m->pd_edge_i[i] = 0;
        // the lone lock detector: 16-word windows, 2 windows to enter, 3 to leave, |dI| <= 100 (hold 200),
        // |I| <= 2048, |N| <= 4 (hold 8), A >= 8 (hold 4), PRBS error words <= 0 (hold 2)
        m->ld_clear_i = 0;
        m->ld_hold_i = 0;
        m->ld_upd_i = 0;
        m->ld_up_i = 0;
        m->ld_down_i = 0;
        m->ld_slew_i = 0;
        m->ld_integ_i = 1000;
        m->ld_win_shift_i = 4;
        m->ld_enter_i = 2;
        m->ld_exit_i = 3;
        m->ld_ithr_i = 100;
        m->ld_vthr_i = 4;
        m->ld_amin_i = 8;
        m->ld_ilim_i = 2048;
        m->ld_err_word_i = 0;
        m->ld_any_data_i = 0;
        m->ld_pthr_i = 0;
        m->wb_data_i = 0;  // the lone word builder
        m->wb_edge_i = 0;
        m->lf_preset_i = 0;
        m->lf_preset_value_i = 0;
        // the lone frequency detector: off, 16-word windows, 1 window
        m->fd_en_i = 0;
        m->fd_arm_i = 0;
        m->fd_run_i = 1;
        m->fd_upd_i = 0;
        m->fd_vote_next_i = 0;
        m->fd_code_i = 0;
        m->fd_win_shift_i = 4;
        m->fd_n_win_i = 1;
        m->fd_check_i = 0;
        m->fd_err_word_i = 0;
    }

    // one clk_i cycle: the inputs set before are taken on the rising edge
    void tick() {
        m->clk_i = 0;
        m->eval();
        m->clk_i = 1;
        m->eval();
        ++cycles;
        if (watching) {
            uint64_t rot = m->rot_o;
            for (int r = 0; r < 4; ++r) top_watch[r].see(static_cast<unsigned>((rot >> (16 * r)) & 0xFFFF));
            dec_watch.see(m->dec_lines_o);
        }
        m->reg_we_i = 0;
    }

    void reset() {
        watching = false;
        m->rst_ni = 0;
        idle_inputs();
        m->clk_i = 0;
        m->eval();
        for (int i = 0; i < 4; ++i) tick();
        m->rst_ni = 1;
        tick();
        tick();  // the top's synchroniser releases on the second edge
        for (auto& w : top_watch) w.started = false;
        dec_watch.started = false;
        watching = true;
    }

    unsigned read(unsigned addr) {
        m->reg_addr_i = addr;
        m->eval();
        return m->reg_rdata_o;
    }
    void write(unsigned addr, unsigned data) {
        m->reg_we_i = 1;
        m->reg_addr_i = addr;
        m->reg_wdata_i = data;
        tick();
    }
    unsigned rot(int r) const { return static_cast<unsigned>((m->rot_o >> (16 * r)) & 0xFFFF); }
    int integ() const { return static_cast<int16_t>(m->integ_o); }
    int lf_integ() const { return static_cast<int16_t>(m->lf_integ_o); }
};

void set80(VlWide<3>& w, const Word80& x) {
    for (int i = 0; i < 3; ++i) w[i] = 0;
    for (int i = 0; i < 80; ++i)
        if (x.b[i]) w[i / 32] |= 1u << (i % 32);
}
Word80 get80(const VlWide<3>& w) {
    Word80 x;
    for (int i = 0; i < 80; ++i) x.b[i] = (w[i / 32] >> (i % 32)) & 1u;
    return x;
}
uint64_t half40(const Word80& x, int h) {
    uint64_t v = 0;
    for (int i = 0; i < 40; ++i)
        if (x.b[40 * h + i]) v |= 1ull << i;
    return v;
}

// ---------------------------------------------------------------------------------------------------------
// Decoder: the hand-worked lines. Code c: octant k = c / 8, m = c % 8; k even: A = sa(k/2), B = sb(k/2),
// w = m; k odd: A = sa(((k+1)/2) mod 4), B = sb((k-1)/2), w = 8 - m. Written as {t7..t0, sb3..sb0, sa3..sa0}:
//   c  0: k 0, m 0: sa0 sb0 w 0      t 00  sb 0001 sa 0001   0x0011
//   c  7: k 0, m 7: sa0 sb0 w 7      t 7f                    0x7f11
//   c  8: k 1, m 0: sa1 sb0 w 8      t ff  sb 0001 sa 0010   0xff12
//   c  9: k 1, m 1: sa1 sb0 w 7                              0x7f12
//   c 15: k 1, m 7: sa1 sb0 w 1      t 01                    0x0112
//   c 16: k 2, m 0: sa1 sb1 w 0      t 00  sb 0010 sa 0010   0x0022
//   c 17: k 2, m 1: w 1                                      0x0122
//   c 23: k 2, m 7: w 7                                      0x7f22
//   c 24: k 3, m 0: sa2 sb1 w 8      sb 0010 sa 0100         0xff24
//   c 25: k 3, m 1: w 7                                      0x7f24
//   c 31: k 3, m 7: w 1                                      0x0124
//   c 32: k 4, m 0: sa2 sb2 w 0                              0x0044
//   c 33: k 4, m 1: w 1                                      0x0144
//   c 39: k 4, m 7: w 7                                      0x7f44
//   c 40: k 5, m 0: sa3 sb2 w 8      sb 0100 sa 1000         0xff48
//   c 41: k 5, m 1: w 7                                      0x7f48
//   c 49: k 6, m 1: sa3 sb3 w 1                              0x0188
//   c 57: k 7, m 1: sa0 (((7+1)/2) mod 4) sb3 w 7            0x7f81
//   c 63: k 7, m 7: sa0 sb3 w 1                              0x0181
// ---------------------------------------------------------------------------------------------------------
unsigned hand_lines(int c) {
    switch (c) {
        case 0: return 0x0011;
        case 7: return 0x7f11;
        case 8: return 0xff12;
        case 9: return 0x7f12;
        case 15: return 0x0112;
        case 16: return 0x0022;
        case 17: return 0x0122;
        case 23: return 0x7f22;
        case 24: return 0xff24;
        case 25: return 0x7f24;
        case 31: return 0x0124;
        case 32: return 0x0044;
        case 33: return 0x0144;
        case 39: return 0x7f44;
        case 40: return 0xff48;
        case 41: return 0x7f48;
        case 49: return 0x0188;
        case 57: return 0x7f81;
        case 63: return 0x0181;
        default: return 0xFFFFFFFF;
    }
}

// the lone decoder: one step (step_i for one cycle, as the logic does once a word), then one idle cycle
void dec_step(Bench& b, int target) {
    b.m->dec_target_i = target;
    b.m->dec_step_i = 1;
    b.tick();
    b.m->dec_step_i = 0;
    b.tick();
}
void dec_walk(Bench& b, int target) {
    for (int i = 0; i < 80 && b.m->dec_code_o != target; ++i) dec_step(b, target);
}

void test_decoder(Bench& b) {
    b.reset();
    check(b.m->dec_lines_o == 0x0011 && b.m->dec_code_o == 0, "decoder: reset at code 0", hex(b.m->dec_lines_o));

    // hand-worked codes, lone decoder
    for (int c : {0, 7, 8, 9, 15, 16, 33, 63}) {
        dec_walk(b, c);
        check(b.m->dec_code_o == c && b.m->dec_lines_o == hand_lines(c), "decoder: code " + std::to_string(c),
              "lines " + hex(b.m->dec_lines_o) + ", expected " + hex(hand_lines(c)));
    }

    // boundary steps cycle by cycle. Between x = 8j + 7 and y = x + 1 the middle state is {t of y, sa/sb of x}.
    struct Step {
        int from, to;
        unsigned mid, end;
        const char* why;
    };
    const Step steps[] = {
        // 7 -> 8: t7 rises (w 7 -> 8: A, sa0, now carries 0), then sa0 -> sa1
        {7, 8, 0xff11, 0xff12, "7 -> 8: t7 up, then sa0 -> sa1 at w 8"},
        // 8 -> 7: sa1 -> sa0 while w = 8, then t7 falls
        {8, 7, 0xff11, 0x7f11, "8 -> 7: sa1 -> sa0 at w 8, then t7 down"},
        // 15 -> 16: t0 falls (w 1 -> 0: B, sb0, now carries 0), then sb0 -> sb1
        {15, 16, 0x0012, 0x0022, "15 -> 16: t0 down, then sb0 -> sb1 at w 0"},
        // 16 -> 15: sb1 -> sb0 while w = 0, then t0 rises
        {16, 15, 0x0012, 0x0112, "16 -> 15: sb1 -> sb0 at w 0, then t0 up"},
        // 63 -> 0: t0 falls (w 1 -> 0), then sb3 -> sb0
        {63, 0, 0x0081, 0x0011, "63 -> 0: t0 down, then sb3 -> sb0 at w 0"},
        // 0 -> 63: sb0 -> sb3 while w = 0, then t0 rises
        {0, 63, 0x0081, 0x0181, "0 -> 63: sb0 -> sb3 at w 0, then t0 up"},
        // 23 -> 24: t7 up (w 8), then sa1 -> sa2
        {23, 24, 0xff22, 0xff24, "23 -> 24: t7 up, then sa1 -> sa2 at w 8"},
    };
    for (const Step& s : steps) {
        dec_walk(b, s.from);
        b.m->dec_target_i = s.to;
        b.m->dec_step_i = 1;
        b.tick();
        unsigned l1 = b.m->dec_lines_o;
        int c1 = b.m->dec_code_o;
        b.m->dec_step_i = 0;
        b.tick();
        unsigned l2 = b.m->dec_lines_o;
        int c2 = b.m->dec_code_o;
        b.tick();
        unsigned l3 = b.m->dec_lines_o;
        check(l1 == s.mid && c1 == s.from && l2 == s.end && c2 == s.to && l3 == s.end, std::string("decoder: ") + s.why,
              "cycle 1 " + hex(l1) + " (code " + std::to_string(c1) + "), cycle 2 " + hex(l2) + " (code " +
                  std::to_string(c2) + ")");
    }
    // inside an octant: 8 -> 9 in one cycle, t7 down only
    dec_walk(b, 8);
    b.m->dec_target_i = 9;
    b.m->dec_step_i = 1;
    b.tick();
    b.m->dec_step_i = 0;
    check(b.m->dec_lines_o == 0x7f12 && b.m->dec_code_o == 9, "decoder: 8 -> 9 in one cycle (t7 down)", hex(b.m->dec_lines_o));
    b.tick();

    // without step_i the decoder holds, whatever its target
    b.m->dec_target_i = 20;
    for (int i = 0; i < 5; ++i) b.tick();
    check(b.m->dec_code_o == 9, "decoder: holds without a step strobe");

    // a whole turn each way, one step a word: the phase rises (falls) 6.25 ps a code, 64 codes a turn
    dec_walk(b, 0);
    double start = phase_ps(parse(b.m->dec_lines_o)), acc = 0;
    bool mono = true;
    for (int i = 1; i <= 64; ++i) {
        double before = phase_ps(parse(b.m->dec_lines_o));
        dec_step(b, (i) % 64);
        double d = wrap200(phase_ps(parse(b.m->dec_lines_o)) - before);
        mono = mono && std::fabs(d - 6.25) < 1e-9;
        acc += d;
    }
    check(mono && std::fabs(acc - 400) < 1e-6 && b.m->dec_code_o == 0, "decoder: 64 steps up make one 400 ps turn",
          "sum " + std::to_string(acc) + " ps from " + std::to_string(start));
    acc = 0;
    mono = true;
    for (int i = 1; i <= 64; ++i) {
        double before = phase_ps(parse(b.m->dec_lines_o));
        dec_step(b, (64 - i) % 64);
        double d = wrap200(phase_ps(parse(b.m->dec_lines_o)) - before);
        mono = mono && std::fabs(d + 6.25) < 1e-9;
        acc += d;
    }
    check(mono && std::fabs(acc + 400) < 1e-6 && b.m->dec_code_o == 0, "decoder: 64 steps down make one turn back");

    // the shorter way round: from 0 to 40 is 24 steps down (0, 63, ..., 40)
    int steps_taken = 0;
    while (b.m->dec_code_o != 40 && steps_taken < 80) {
        dec_step(b, 40);
        if (b.m->dec_code_o != 40 && b.m->dec_code_o < 40) break;
        ++steps_taken;
    }
    check(b.m->dec_code_o == 40 && steps_taken <= 25, "decoder: walks the shorter way (0 to 40 downwards)",
          std::to_string(steps_taken) + " steps");
}

// the top's four rotators at codes forced through the register map
void test_top_codes(Bench& b) {
    b.reset();
    check(b.m->rot_o == 0xff240022ff120011ull && b.m->code_o == 0,
          "top: reset lines, rotators at 0, 8, 16, 24 (0x0011, 0xff12, 0x0022, 0xff24)", hex(b.m->rot_o));
    for (int c : {0, 7, 8, 9, 15, 16, 33, 63}) {
        b.write(0x07, c);       // FORCE_CODE
        b.write(0x00, 0x0005);  // CTRL: enable, force
        for (int i = 0; i < 200 && b.m->code_o != c; ++i) b.tick();
        for (int i = 0; i < 8; ++i) b.tick();
        bool ok = b.m->code_o == c;
        std::string d;
        for (int r = 0; r < 4; ++r) {
            int cr = (c + 8 * r) % 64;
            ok = ok && b.rot(r) == hand_lines(cr);
            d += "r" + std::to_string(r) + "@" + std::to_string(cr) + " " + hex(b.rot(r)) + " ";
        }
        check(ok, "top: forced code " + std::to_string(c) + " on all four rotators", d);
    }
    // CODE_OFFSET moves the data rotators 0 and 2 only: code 8, offset -1 -> rotators at 7, 16, 23, 32
    b.write(0x07, 8);
    for (int i = 0; i < 100 && b.m->code_o != 8; ++i) b.tick();
    b.write(0x08, 0x3f);  // -1
    for (int i = 0; i < 20; ++i) b.tick();
    check(b.rot(0) == hand_lines(7) && b.rot(1) == hand_lines(16) && b.rot(2) == hand_lines(23) &&
              b.rot(3) == hand_lines(32) && b.m->code_o == 7,
          "top: code offset -1 moves rotators 0 and 2 only (7, 16, 23, 32)", hex(b.m->rot_o));
    b.write(0x08, 0);
    b.write(0x00, 0x0001);
}

// ---------------------------------------------------------------------------------------------------------
// The loop filter against hand-worked sequences. Units: 2^-12 code. A vote adds Kp v to the phase and Ki v to
// the integrator; the phase S = P + I + Kp v (old I) steps the code when it leaves [0, 4096).
// ---------------------------------------------------------------------------------------------------------
// One word: vote_next_i in the cycle before the vote (as the phase detector's stage ahead of vote_valid_o
// gives it), the vote, and a cycle without one (votes never come in two cycles running).
void lf_vote(Bench& b, int v) {
    b.m->lf_next_i = 1;
    b.tick();
    b.m->lf_next_i = 0;
    b.m->lf_up_i = v > 0;
    b.m->lf_down_i = v < 0;
    b.m->lf_valid_i = 1;
    b.tick();
    b.m->lf_valid_i = 0;
    b.m->lf_up_i = b.m->lf_down_i = 0;
    b.tick();
}

void expect_lf(Bench& b, const std::string& name, int code, int integ, int phase, int slew) {
    bool ok = b.m->lf_code_o == code && b.lf_integ() == integ && static_cast<int>(b.m->lf_phase_o) == phase &&
              (slew < 0 || b.m->lf_slew_o == slew);
    check(ok, "loop: " + name,
          "code " + std::to_string(b.m->lf_code_o) + " (" + std::to_string(code) + "), I " + std::to_string(b.lf_integ()) +
              " (" + std::to_string(integ) + "), P " + std::to_string(b.m->lf_phase_o) + " (" + std::to_string(phase) +
              "), slew " + std::to_string(b.m->lf_slew_o));
}

void test_loop(Bench& b) {
    b.reset();
    // A. Default gains Kp = 2^11 = 2048, Ki = 2^3 = 8; 10 up votes from code 0, P 0, I 0.
    //   vote j (j = 0..9) adds Kp + I_j with I_j = 8 j: total 10 x 2048 + 8 (0 + 1 + ... + 9) = 20480 + 360 = 20840
    //   = 5 x 4096 + 360: code 5, P 360, I 80. Step by step: S = 2048, 4104 -> code 1 P 8, 2072,
    //   4144 -> code 2 P 48, 2128, 4216 -> code 3 P 120, 2216, 4320 -> code 4 P 224, 2336, 4456 -> code 5 P 360.
    for (int i = 0; i < 4; ++i) lf_vote(b, +1);
    expect_lf(b, "4 ups: code 2, I 32, P 48", 2, 32, 48, 0);
    for (int i = 0; i < 6; ++i) lf_vote(b, +1);
    expect_lf(b, "10 ups: code 5, I 80, P 360", 5, 80, 360, 0);
    //   then 10 downs: vote j adds I_j - 2048 with I_j = 80 - 8 j: 440 - 20480 = -20040; phase 20840 - 20040 = 800:
    //   code 0, P 800, I 0 (each word moves the phase by less than one code: no slew)
    for (int i = 0; i < 10; ++i) lf_vote(b, -1);
    expect_lf(b, "then 10 downs: code 0, I 0, P 800", 0, 0, 800, 0);
    //   5 words without a vote: I = 0, nothing moves
    for (int i = 0; i < 5; ++i) lf_vote(b, 0);
    expect_lf(b, "then 5 words without a vote: unchanged", 0, 0, 800, 0);
    //   one down from P 800: S = 800 - 2048 = -1248 -> code 63 (wraps), P = -1248 + 4096 = 2848, I = -8
    lf_vote(b, -1);
    expect_lf(b, "then 1 down: code wraps to 63, I -8, P 2848", 63, -8, 2848, 0);

    // B. The slew limit and the integrator's limit: Kp = 2^12 = 4096 (one code a vote), Ki = 2^11 = 2048.
    b.reset();
    b.m->lf_kp_shift_i = 12;
    b.m->lf_ki_shift_i = 11;
    b.tick();  // an update uses the gains as they were two cycles before it (rtl/pl_loop_filter.sv)
    b.tick();
    //   up 1: S = 0 + 0 + 4096 -> code 1, P 0, I 2048
    //   up 2: S = 0 + 2048 + 4096 = 6144 -> code 2, P 2048, I 4096 -> limited to 4095
    //   up 3: S = 2048 + 4095 + 4096 = 10239 -> code 3, P = 6143 cut to 4095 (slew), I 4095
    //   up 4: S = 4095 + 4095 + 4096 = 12286 -> code 4, P 4095 (slew), I 4095
    lf_vote(b, +1);
    expect_lf(b, "Kp 4096, Ki 2048: 1 up: code 1, I 2048, P 0", 1, 2048, 0, 0);
    lf_vote(b, +1);
    expect_lf(b, "2 ups: code 2, I 4095 (limit), P 2048", 2, 4095, 2048, 0);
    lf_vote(b, +1);
    expect_lf(b, "3 ups: code 3, P cut to 4095, slew", 3, 4095, 4095, 1);
    lf_vote(b, +1);
    expect_lf(b, "4 ups: code 4 (one code a word), slew", 4, 4095, 4095, 1);
    //   down 1: S = 4095 + 4095 - 4096 = 4094: no step, P 4094, I 2047
    //   down 2: S = 4094 + 2047 - 4096 = 2045: P 2045, I -1
    //   down 3: S = 2045 - 1 - 4096 = -2052 -> code 3, P 2044, I -2049
    //   down 4: S = 2044 - 2049 - 4096 = -4101 -> code 2, P = -5 cut to 0 (slew), I = -4097 limited to -4095
    lf_vote(b, -1);
    expect_lf(b, "then 1 down: code 4, I 2047, P 4094", 4, 2047, 4094, 0);
    lf_vote(b, -1);
    expect_lf(b, "2 downs: code 4, I -1, P 2045", 4, -1, 2045, 0);
    lf_vote(b, -1);
    expect_lf(b, "3 downs: code 3, I -2049, P 2044", 3, -2049, 2044, 0);
    lf_vote(b, -1);
    expect_lf(b, "4 downs: code 2, I -4095 (limit), P cut to 0, slew", 2, -4095, 0, 1);

    // C. First order (ki_en 0), default Kp 2048: 5 ups: 10240 = 2 x 4096 + 2048: code 2, P 2048, I 0
    b.reset();
    b.m->lf_ki_en_i = 0;
    b.tick();
    b.tick();
    for (int i = 0; i < 5; ++i) lf_vote(b, +1);
    expect_lf(b, "first order, 5 ups: code 2, I 0, P 2048", 2, 0, 2048, 0);
    b.m->lf_ki_en_i = 1;
    b.tick();
    b.tick();

    // D. Frozen (run 0): votes change nothing; clear sets I and P to 0 and keeps the code
    //   from C: 3 ups with Ki 8: S = 2048 + 0 + 2048 = 4096 -> code 3, P 0, I 8; S = 0 + 8 + 2048 = 2056, I 16;
    //   S = 2056 + 16 + 2048 = 4120 -> code 4, P 24, I 24
    for (int i = 0; i < 3; ++i) lf_vote(b, +1);
    expect_lf(b, "then 3 ups with Ki 8: code 4, I 24, P 24", 4, 24, 24, 0);
    b.m->lf_run_i = 0;
    for (int i = 0; i < 6; ++i) lf_vote(b, +1);
    expect_lf(b, "frozen: 6 ups change nothing", 4, 24, 24, 0);
    b.m->lf_run_i = 1;
    b.m->lf_clear_i = 1;
    b.tick();
    b.m->lf_clear_i = 0;
    b.tick();
    expect_lf(b, "clear: I 0, P 0, code kept", 4, 0, 0, 0);

    // E. Forced: from code 4 to 62 the shorter way is down, 4 3 2 1 0 63 62: six words, then it holds
    b.m->lf_force_i = 1;
    b.m->lf_force_code_i = 62;
    for (int i = 0; i < 5; ++i) lf_vote(b, +1);
    expect_lf(b, "forced to 62: after 5 words at 63 (I, P held, votes ignored)", 63, 0, 0, 0);
    for (int i = 0; i < 3; ++i) lf_vote(b, +1);
    expect_lf(b, "forced to 62: there after 6 words, and holds", 62, 0, 0, 0);
    b.m->lf_force_i = 0;
}

// ---------------------------------------------------------------------------------------------------------
// The phase detector on constructed words. Pair i (i >= 1): a = d[i-1], t = e[i-1], b = d[i]; pair 0: the
// previous word's d79, e79 and this word's d0. early = a != b and t == a; late = a != b and t == b.
// ---------------------------------------------------------------------------------------------------------
struct Vote {
    int early, late, up, down;
};

Vote pd_word(Bench& b, const Word80& d, const Word80& e) {
    set80(b.m->pd_data_i, d);
    set80(b.m->pd_edge_i, e);
    b.m->pd_word_en_i = 1;
    b.tick();
    b.m->pd_word_en_i = 0;
    for (int i = 0; i < 4 && !b.m->pd_valid_o; ++i) b.tick();
    Vote v{b.m->pd_early_o, b.m->pd_late_o, b.m->pd_up_o, b.m->pd_down_o};
    b.tick();
    return v;
}

void expect_vote(const Vote& v, const std::string& name, int early, int late, int up, int down) {
    check(v.early == early && v.late == late && v.up == up && v.down == down, "detector: " + name,
          "early " + std::to_string(v.early) + " late " + std::to_string(v.late) + " up " + std::to_string(v.up) +
              " down " + std::to_string(v.down));
}

void test_detector(Bench& b) {
    b.reset();
    Word80 alt, e;
    for (int n = 0; n < 80; ++n) alt.b[n] = n & 1;  // 0 1 0 1 ... d79 = 1
    // (a) edges e[i] = d[i]: pair i >= 1 has t = e[i-1] = d[i-1] = a: 79 early; pair 0: previous d79 = 0 (reset)
    //     and d0 = 0: no transition. early 79, late 0: up.
    for (int n = 0; n < 80; ++n) e.b[n] = alt.b[n];
    expect_vote(pd_word(b, alt, e), "79 early after reset (pair 0 without transition)", 79, 0, 1, 0);
    // (b) the same again: pair 0 has a = d79 = 1, b = d0 = 0, t = e79 = 1 = a: early too. 80 early.
    expect_vote(pd_word(b, alt, e), "80 early (pair 0 across the word boundary)", 80, 0, 1, 0);
    // (c) edges e[i] = d[i+1] (i < 79), e79 = 0: pairs 1..79 late; pair 0 still uses (b)'s e79 = 1 = a:
    //     early 1, late 79: down.
    for (int n = 0; n < 79; ++n) e.b[n] = alt.b[n + 1];
    e.b[79] = 0;
    expect_vote(pd_word(b, alt, e), "79 late, 1 early: down", 1, 79, 0, 1);
    // (d) again: pair 0 uses (c)'s e79 = 0 = b (d0 = 0): late. 80 late.
    expect_vote(pd_word(b, alt, e), "80 late", 0, 80, 0, 1);
    // (e) tie: pairs 1..40 early (e[0..39] = d[0..39]), pairs 41..79 late (e[40..78] = d[41..79]), e79 = 0;
    //     pair 0 uses (d)'s e79 = 0 = b: late. early 40, late 39 + 1 = 40: no vote.
    for (int n = 0; n < 40; ++n) e.b[n] = alt.b[n];
    for (int n = 40; n < 79; ++n) e.b[n] = alt.b[n + 1];
    e.b[79] = 0;
    expect_vote(pd_word(b, alt, e), "tie 40 early, 40 late: no vote", 40, 40, 0, 0);
    // (f) one more early: pairs 1..41 early, 42..79 late (38), pair 0 late: 41 against 39: up.
    for (int n = 0; n < 41; ++n) e.b[n] = alt.b[n];
    for (int n = 41; n < 79; ++n) e.b[n] = alt.b[n + 1];
    e.b[79] = 0;
    expect_vote(pd_word(b, alt, e), "41 early, 39 late: up", 41, 39, 1, 0);
    // (g) and one more late: pairs 1..39 early, 40..79 late (40), pair 0 late: 39 against 41: down.
    for (int n = 0; n < 39; ++n) e.b[n] = alt.b[n];
    for (int n = 39; n < 79; ++n) e.b[n] = alt.b[n + 1];
    e.b[79] = 0;
    expect_vote(pd_word(b, alt, e), "39 early, 41 late: down", 39, 41, 0, 1);
    // (h) no transitions: data all 0 twice (the first still has pair 0 from (g): d79 = 1 -> d0 = 0 with
    //     e79 = 0 = b: late 1). Edges all 1, which no pair reads. Second word: nothing at all.
    Word80 zero, ones;
    for (int n = 0; n < 80; ++n) ones.b[n] = 1;
    expect_vote(pd_word(b, zero, ones), "all-zero word after (g): only pair 0 (late)", 0, 1, 0, 1);
    expect_vote(pd_word(b, zero, ones), "no transitions: no vote, edges ignored", 0, 0, 0, 0);
    // (i) one transition decides: d[n] = 1 for n >= 40; pair 40 (a = d39 = 0, b = d40 = 1, t = e39 = 0 = a):
    //     early; every other edge is 1 but has no transition beside it. early 1, late 0: up.
    Word80 step, e1 = ones;
    for (int n = 40; n < 80; ++n) step.b[n] = 1;
    e1.b[39] = 0;
    expect_vote(pd_word(b, step, e1), "a single transition (early) decides: up", 1, 0, 1, 0);
}

// ---------------------------------------------------------------------------------------------------------
// The lock detector on constructed windows (16 words each, settings in Bench::idle_inputs). A window is given
// by its net vote N (ups minus downs over its 16 words, the rest of the words voting the other way), its
// integrator drift D (spread over the window), slew events and PRBS error words. The state moves three
// cycles after a window's last word.
// ---------------------------------------------------------------------------------------------------------
struct Window {
    int net = 0;        // ups - downs; |net| <= 16, even
    int drift = 0;      // integrator change over the window
    int slews = 0, err_words = 0;
    int votes = 16;     // words that vote at all (the others vote neither way)
};

int g_ld_integ = 1000;

std::string states(const std::vector<int>& st) {
    std::string r;
    for (int x : st) r += std::to_string(x);
    return r;
}

int ld_window(Bench& b, const Window& w) {
    int ups = (w.votes + w.net) / 2, downs = (w.votes - w.net) / 2;
    for (int k = 0; k < 16; ++k) {
        bool up = k < ups, down = !up && k < ups + downs;
        g_ld_integ += (k == 15) ? w.drift - (w.drift / 16) * 15 : w.drift / 16;
        b.m->ld_integ_i = static_cast<uint16_t>(g_ld_integ);
        b.m->ld_up_i = up;
        b.m->ld_down_i = down;
        b.m->ld_slew_i = k < w.slews;
        b.m->ld_err_word_i = k < w.err_words;
        b.m->ld_upd_i = 1;
        b.tick();
        b.m->ld_upd_i = 0;
        b.m->ld_slew_i = 0;
        b.m->ld_err_word_i = 0;
        b.tick();
    }
    for (int i = 0; i < 4; ++i) b.tick();   // the judgement's pipeline (no word in between: none is counted)
    return b.m->ld_state_o;
}

void test_lock_detector(Bench& b) {
    b.reset();
    g_ld_integ = 1000;
    // the sequencer clears the detector while it waits, which also takes the integrator's start value;
    // without it the first window would see D = 1000 - 0 (the reset value)
    b.m->ld_integ_i = 1000;
    b.m->ld_clear_i = 1;
    b.tick();
    b.m->ld_clear_i = 0;
    Window good;                      // N 0, D 0: settled and phase-locked by the enter thresholds
    std::vector<int> st;
    // from reset: window 1 good (1 of 2), window 2 good -> settled; windows 3, 4 good -> locked
    for (int i = 0; i < 4; ++i) st.push_back(ld_window(b, good));
    check(st == std::vector<int>({0, 1, 1, 2}), "lock detector: 2 good windows to settle, 2 more to lock",
          std::to_string(st[0]) + std::to_string(st[1]) + std::to_string(st[2]) + std::to_string(st[3]));
    // hysteresis in the counts: 2 bad windows (3 PRBS error words > 2 pthr + 2 = 2) keep it locked, a good one
    // resets the count, then 3 bad windows in a row drop it to settled (the integrator still holds:
    // settled(hold)). (Before this cut the bad windows here were N 16 > 2 vthr; in lock the net vote no
    // longer judges: test_lock_track.)
    Window bad_err = good;
    bad_err.err_words = 3;
    st.clear();
    for (const Window& w : {bad_err, bad_err, good, bad_err, bad_err, bad_err}) st.push_back(ld_window(b, w));
    check(st == std::vector<int>({2, 2, 2, 2, 2, 1}), "lock detector: leaves lock after 3 bad windows in a row, not 2",
          std::to_string(st[0]) + std::to_string(st[1]) + std::to_string(st[2]) + std::to_string(st[3]) +
              std::to_string(st[4]) + std::to_string(st[5]));
    // hysteresis in the thresholds: N 6 lies between vthr 4 (enter) and 2 vthr 8 (hold): from settled it
    // never enters lock (5 windows); after 2 good windows it locks, and N 6 then holds it (5 windows)
    Window mid_net = good;
    mid_net.net = 6;
    st.clear();
    for (int i = 0; i < 5; ++i) st.push_back(ld_window(b, mid_net));
    bool stays_settled = st == std::vector<int>({1, 1, 1, 1, 1});
    ld_window(b, good);
    int s_locked = ld_window(b, good);
    st.clear();
    for (int i = 0; i < 5; ++i) st.push_back(ld_window(b, mid_net));
    check(stays_settled && s_locked == 2 && st == std::vector<int>({2, 2, 2, 2, 2}),
          "lock detector: |N| 6 (between vthr 4 and 2 vthr 8) neither enters lock nor leaves it");
    // one slew event in each of 3 windows: in lock it no longer judges (222; before this cut it left lock,
    // 221); 3 windows of 3 error words leave lock (221); from settled, a slew event a window blocks entry (111)
    Window slew = good, err3w = good;
    slew.slews = 1;
    err3w.err_words = 3;
    st.clear();
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, slew));
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, err3w));
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, slew));
    check(st == std::vector<int>({2, 2, 2, 2, 2, 1, 1, 1, 1}),
          "lock detector: a slew-limited word in each of 3 windows holds lock but blocks entry", states(st));
    // PRBS error words: 1 a window blocks entering lock; any_data lets it enter; once locked, 2 a window
    // (2 pthr + 2) hold it, 3 a window leave it after 3 windows
    Window err1 = good, err2 = good, err3 = good;
    err1.err_words = 1;
    err2.err_words = 2;
    err3.err_words = 3;
    st.clear();
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, err1));
    bool blocked = st == std::vector<int>({1, 1, 1});
    b.m->ld_any_data_i = 1;
    ld_window(b, err1);
    int s_any = ld_window(b, err1);
    b.m->ld_any_data_i = 0;
    st.clear();
    for (int i = 0; i < 4; ++i) st.push_back(ld_window(b, err2));
    bool held = st == std::vector<int>({2, 2, 2, 2});
    st.clear();
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, err3));
    check(blocked && s_any == 2 && held && st == std::vector<int>({2, 2, 1}),
          "lock detector: PRBS error words block lock (not with any_data), 2 a window hold it, 3 leave it");
    // the integrator (now settled, after the error windows): drifting 150 a window, between ithr 100 and
    // 2 ithr 200, holds it settled without locking; drifting 250 a window for 3 windows returns to searching
    Window drift150 = good, drift250 = good;
    drift150.drift = 150;
    drift250.drift = 250;
    st.clear();
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, drift150));
    bool hold150 = st == std::vector<int>({1, 1, 1});
    st.clear();
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, drift250));
    check(hold150 && st == std::vector<int>({1, 1, 0}), "lock detector: |dI| 150 holds settled, |dI| 250 for 3 windows returns to searching",
          std::to_string(st[0]) + std::to_string(st[1]) + std::to_string(st[2]));
    // |I| beyond ilim (2048) never settles; too few voting words (A 6 < amin 8) never locks
    g_ld_integ = 2100;
    st.clear();
    for (int i = 0; i < 4; ++i) st.push_back(ld_window(b, good));
    bool ilim_ok = st == std::vector<int>({0, 0, 0, 0});
    g_ld_integ = 1000;
    ld_window(b, good);
    ld_window(b, good);
    Window quiet = good;
    quiet.votes = 6;
    st.clear();
    for (int i = 0; i < 4; ++i) st.push_back(ld_window(b, quiet));
    check(ilim_ok && st == std::vector<int>({1, 1, 1, 1}), "lock detector: |I| 2100 > ilim never settles; 6 voting words of 16 never lock");
    // clear returns to searching at once
    ld_window(b, good);
    ld_window(b, good);
    int before = b.m->ld_state_o;
    b.m->ld_clear_i = 1;
    b.tick();
    b.m->ld_clear_i = 0;
    b.tick();
    check(before == 2 && b.m->ld_state_o == 0, "lock detector: clear returns to searching", std::to_string(before));
    check(b.m->ld_last_net_o == 0 && b.m->ld_last_di_o == 0, "lock detector: LOCK_NET and LOCK_DI of the last good window read 0");
}

// ---------------------------------------------------------------------------------------------------------
// The lock detector, word by word (this cut's repairs and its untested items). The lone detector as set in
// idle_inputs (16-word windows, enter 2, exit 3, ithr 100, ilim 2048, vthr 4, amin 8, pthr 0), from a fresh
// clear with I = 1000. ld_word feeds one word (an upd_i cycle and a cycle without); ld_flush the 4 cycles of
// the judgement's pipeline, with no word counted.
// ---------------------------------------------------------------------------------------------------------
void ld_word(Bench& b, int v, bool slew = false, bool err = false) {
    b.m->ld_integ_i = static_cast<uint16_t>(g_ld_integ);
    b.m->ld_up_i = v > 0;
    b.m->ld_down_i = v < 0;
    b.m->ld_slew_i = slew;
    b.m->ld_err_word_i = err;
    b.m->ld_upd_i = 1;
    b.tick();
    b.m->ld_upd_i = 0;
    b.m->ld_up_i = 0;
    b.m->ld_down_i = 0;
    b.m->ld_slew_i = 0;
    b.m->ld_err_word_i = 0;
    b.tick();
}
void ld_flush(Bench& b) {
    for (int i = 0; i < 4; ++i) b.tick();
}
int ld_net(Bench& b) { return static_cast<int16_t>(b.m->ld_last_net_o); }
void ld_fresh(Bench& b) {
    b.reset();
    g_ld_integ = 1000;
    b.m->ld_integ_i = 1000;
    b.m->ld_clear_i = 1;
    b.tick();
    b.m->ld_clear_i = 0;
}

void test_lock_windows(Bench& b) {
    // Lowering win_shift in mid-window (this cut's finding b). 100 words at win_shift 12 (60 up, 40 down: N 20
    // so far), then win_shift 4 (win_last 15). Word 100's cycle without an update judged "last word" with the
    // old shift (100 < 4095: no); word 101 (up) counts, and the cycle after it finds 101 >= 15: word 102 (up)
    // closes the window: N = 20 + 2 = 22, read 4 cycles later. With an equality test (101 == 15 never) the
    // 12-bit count ran on to 4095, wrapped, and closed the window at 15 again, 4,012 words later.
    ld_fresh(b);
    b.m->ld_win_shift_i = 12;
    for (int k = 0; k < 100; ++k) ld_word(b, k < 60 ? 1 : -1);
    b.m->ld_win_shift_i = 4;
    ld_word(b, 1);
    ld_word(b, 1);
    ld_flush(b);
    check(ld_net(b) == 22, "lock detector: win_shift lowered 12 -> 4 after 100 words closes the window 2 words later (N 22)",
          "LOCK_NET " + std::to_string(ld_net(b)));
    // win_shift changes at a window's start (from a fresh clear): 16 words, 10 up, 6 down: N 4
    ld_fresh(b);
    for (int k = 0; k < 16; ++k) ld_word(b, k < 10 ? 1 : -1);
    ld_flush(b);
    const int n16 = ld_net(b);
    // raised to 5 at a window's start: 32 words; after 16 up-words no window has closed (LOCK_NET still 4),
    // after 32 it reads 32
    b.m->ld_win_shift_i = 5;
    for (int k = 0; k < 16; ++k) ld_word(b, 1);
    ld_flush(b);
    const int n_mid = ld_net(b);
    for (int k = 0; k < 16; ++k) ld_word(b, 1);
    ld_flush(b);
    check(n16 == 4 && n_mid == 4 && ld_net(b) == 32, "lock detector: win_shift 4 then 5: windows of 16, then 32 words",
          std::to_string(n16) + " " + std::to_string(n_mid) + " " + std::to_string(ld_net(b)));
    // clamps: win_shift 0 and 3 are taken as 4 (16 words: 16 up-words read N 16, then 16 down-words -16);
    // 13 and 15 as 12 (4096 words: after 4095 up-words LOCK_NET still reads -16, after 4096 it reads 4096)
    ld_fresh(b);
    b.m->ld_win_shift_i = 0;
    for (int k = 0; k < 16; ++k) ld_word(b, 1);
    ld_flush(b);
    const int c0 = ld_net(b);
    b.m->ld_win_shift_i = 3;
    for (int k = 0; k < 16; ++k) ld_word(b, -1);
    ld_flush(b);
    const int c3 = ld_net(b);
    check(c0 == 16 && c3 == -16, "lock detector: win_shift 0 and 3 are taken as 4 (16-word windows)",
          std::to_string(c0) + " " + std::to_string(c3));
    for (int shift : {15, 13}) {
        b.m->ld_win_shift_i = shift;
        const int before = ld_net(b);
        for (int k = 0; k < 4095; ++k) ld_word(b, 1);
        ld_flush(b);
        const int n4095 = ld_net(b);
        ld_word(b, 1);
        ld_flush(b);
        check(n4095 == before && ld_net(b) == 4096,
              "lock detector: win_shift " + std::to_string(shift) + " is taken as 12 (a 4096-word window)",
              std::to_string(n4095) + " " + std::to_string(ld_net(b)));
        // the next window, back at 16 words, ends with N -16: a known value before the next shift
        b.m->ld_win_shift_i = 4;
        for (int k = 0; k < 16; ++k) ld_word(b, -1);
        ld_flush(b);
    }
}

void test_lock_thresholds(Bench& b) {
    Window good, e1, e2, e3, e6, e7;
    e1.err_words = 1;
    e2.err_words = 2;
    e3.err_words = 3;
    e6.err_words = 6;
    e7.err_words = 7;
    std::vector<int> st;
    // pthr 255 (this cut's finding a): enter E <= 255, hold E <= 2 x 255 + 2 = 512, which a 16-word window
    // never exceeds: 1 error word a window locks after 4 windows (2 to settle, 2 to lock) and holds. In 9 bits
    // 2 x 255 + 2 = 512 wrapped to 0: the hold asked for no error word, so the state left lock after 3
    // windows and came back 2 later: 0112221122.
    ld_fresh(b);
    b.m->ld_pthr_i = 255;
    for (int i = 0; i < 10; ++i) st.push_back(ld_window(b, e1));
    check(st == std::vector<int>({0, 1, 1, 2, 2, 2, 2, 2, 2, 2}),
          "lock detector: pthr 255: 1 error word a window locks and holds (hold threshold 512, not 0)", states(st));
    // pthr 2: 2 error words a window enter (0112); 6 (2 x 2 + 2) hold it for 4 windows; 7 leave after 3
    // (221: settled, the integrator holding); then 3 a window (> pthr 2) keep it from entering again (111)
    ld_fresh(b);
    b.m->ld_pthr_i = 2;
    st.clear();
    for (int i = 0; i < 4; ++i) st.push_back(ld_window(b, e2));
    for (int i = 0; i < 4; ++i) st.push_back(ld_window(b, e6));
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, e7));
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, e3));
    check(st == std::vector<int>({0, 1, 1, 2, 2, 2, 2, 2, 2, 2, 1, 1, 1, 1}),
          "lock detector: pthr 2: 2 error words enter, 6 hold, 7 leave after 3 windows, 3 do not enter", states(st));
}

// In lock (state 2, the sequencer's Track) the detector leaves only on what shows a loop that no longer
// follows: PRBS error words above 2 pthr + 2 (unless any_data) or the integrator at its saturation (+-4095),
// each in n_exit windows in a row. The net vote, the integrator's change and limit, the count of voting words
// and slew-limited words judge entry only.
void test_lock_track(Bench& b) {
    Window good, net16, drift250, quiet, slew;
    net16.net = 16;
    drift250.drift = 250;
    quiet.votes = 0;
    slew.slews = 1;
    std::vector<int> st;
    ld_fresh(b);
    for (int i = 0; i < 4; ++i) st.push_back(ld_window(b, good));
    // N 16 (> 2 vthr 8) for 5 windows; the integrator drifting 250 a window (> 2 ithr 200) for 5 windows,
    // 1000 -> 2250, beyond ilim 2048; 5 windows without a vote (A 0 < amin / 2); 5 windows with a slew-limited
    // word each: all hold the lock
    for (int i = 0; i < 5; ++i) st.push_back(ld_window(b, net16));
    for (int i = 0; i < 5; ++i) st.push_back(ld_window(b, drift250));
    for (int i = 0; i < 5; ++i) st.push_back(ld_window(b, quiet));
    for (int i = 0; i < 5; ++i) st.push_back(ld_window(b, slew));
    check(st == std::vector<int>({0, 1, 1, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2}),
          "lock detector: in lock, |N| 16, |dI| 250, |I| 2250 > ilim, no votes and slew words do not leave lock",
          states(st));
    // the integrator one short of its saturation (4094) holds the lock; at -4095 for 3 windows it leaves, to
    // searching (|I| > ilim: not settled(hold)); the first window's D (4094 -> -4095) is also large
    g_ld_integ = 4094;
    st.clear();
    for (int i = 0; i < 4; ++i) st.push_back(ld_window(b, good));
    g_ld_integ = -4095;
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, good));
    check(st == std::vector<int>({2, 2, 2, 2, 2, 2, 0}),
          "lock detector: in lock, I 4094 holds; I at -4095 (saturated) for 3 windows leaves lock for searching",
          states(st));
    // Locked to Search and to Settled: back to I 1000, the first window sees D = 1000 - (-4095) = 5095 and does
    // not settle, so lock comes after 5 windows (00112); I at +4095 for 3 windows -> 0 (not settled); I 1000
    // again, 5 windows to lock; 3 error words in each of 3 windows -> 1 (settled(hold) still true)
    g_ld_integ = 1000;
    st.clear();
    for (int i = 0; i < 5; ++i) st.push_back(ld_window(b, good));
    g_ld_integ = 4095;
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, good));
    g_ld_integ = 1000;
    for (int i = 0; i < 5; ++i) st.push_back(ld_window(b, good));
    Window e3;
    e3.err_words = 3;
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, e3));
    check(st == std::vector<int>({0, 0, 1, 1, 2, 2, 2, 0, 0, 0, 1, 1, 2, 2, 2, 1}),
          "lock detector: I at +4095 for 3 windows leaves lock for searching, error words for settled", states(st));
    // any_data: from settled, 16 error words a window lock in 2 windows and hold it (12 22); without
    // any_data, 3 such windows leave it (221)
    Window e16;
    e16.err_words = 16;
    b.m->ld_any_data_i = 1;
    st.clear();
    for (int i = 0; i < 4; ++i) st.push_back(ld_window(b, e16));
    b.m->ld_any_data_i = 0;
    for (int i = 0; i < 3; ++i) st.push_back(ld_window(b, e16));
    check(st == std::vector<int>({1, 2, 2, 2, 2, 2, 1}),
          "lock detector: with any_data 16 error words a window hold the lock; without, 3 such windows leave it", states(st));
}

// hold_i (the loop frozen or forced, this cut's finding e): no window is judged and the state stands. Locked
// (4 good windows), then held over 5 windows of 16 error words (3 would leave lock): still 2; released, the
// window restarts: 2 good windows, still 2, and LOCK_NET reads the last of them (N 0), not a held window's.
// Without the hold the detector judged on: 3 error windows left lock (1).
void test_lock_hold(Bench& b) {
    Window good, e16, net12;
    e16.err_words = 16;
    net12.net = 12;
    std::vector<int> st;
    ld_fresh(b);
    for (int i = 0; i < 4; ++i) st.push_back(ld_window(b, good));
    b.m->ld_hold_i = 1;
    for (int i = 0; i < 5; ++i) st.push_back(ld_window(b, e16));
    const int net_held = ld_net(b);
    b.m->ld_hold_i = 0;
    for (int i = 0; i < 2; ++i) st.push_back(ld_window(b, good));
    check(st == std::vector<int>({0, 1, 1, 2, 2, 2, 2, 2, 2, 2, 2}) && net_held == 0,
          "lock detector: held (hold_i), 5 windows of 16 error words neither leave lock nor close a window",
          states(st) + ", LOCK_NET while held " + std::to_string(net_held));
    // a hold in mid-window restarts it: 8 words of N 8 (all up), hold for 2 cycles, then 16 words of 12 up and
    // 4 down: the window that closes is those 16 words alone, N 8 (not 8 + 8 over 24 words)
    for (int k = 0; k < 8; ++k) ld_word(b, 1);
    b.m->ld_hold_i = 1;
    b.tick();
    b.tick();
    b.m->ld_hold_i = 0;
    for (int k = 0; k < 16; ++k) ld_word(b, k < 12 ? 1 : -1);
    ld_flush(b);
    check(ld_net(b) == 8, "lock detector: a hold in mid-window restarts the window", "LOCK_NET " + std::to_string(ld_net(b)));
}

// ---------------------------------------------------------------------------------------------------------
// PRBS: generator against an independent recurrence, checker on the generator's stream fed back through
// data_i (40 bits a cycle, bit 0 first), flips, inversion, saturation.
// ---------------------------------------------------------------------------------------------------------
// Feeds data_i from the generator's own output (prbs_o, taken once after each word_en_o cycle), 40 bits a
// cycle in order, optionally inverted and with the stream's bits flipped at given positions (counted from the
// first bit fed). Every clk_i cycle of the PRBS tests goes through step(), so no generator word is missed;
// a register write rides on a step.
struct PrbsFeed {
    std::deque<int> q;
    long take_at = -1, fed = 0;
    std::vector<long> flips;
    bool invert = false;
    void step(Bench& b) {
        if (b.cycles == take_at) {
            Word80 w = get80(b.m->prbs_o);
            for (int i = 0; i < 80; ++i) q.push_back(w.b[i]);
        }
        uint64_t v = 0;
        if (q.size() >= 40) {
            for (int i = 0; i < 40; ++i) {
                int bit = q.front() ^ (invert ? 1 : 0);
                q.pop_front();
                for (long f : flips)
                    if (f == fed) bit ^= 1;
                if (bit) v |= 1ull << i;
                ++fed;
            }
        }
        b.m->data_i = v;
        bool en = b.m->word_en_o;  // prbs_o changes on the edge that ends this cycle
        b.tick();
        if (en) take_at = b.cycles;
    }
    void words(Bench& b, long n) {
        for (long i = 0; i < 2 * n; ++i) step(b);
    }
    void write(Bench& b, unsigned addr, unsigned data) {
        b.m->reg_we_i = 1;
        b.m->reg_addr_i = addr;
        b.m->reg_wdata_i = data;
        step(b);
    }
};

// b[k] = b[k - order] xor b[k - tap] for n bits after a 31-bit history (oldest first)
std::vector<int> ref_prbs(int order, int tap, int n, std::vector<int> h = std::vector<int>(31, 1)) {
    for (int k = 0; k < n; ++k) {
        size_t s = h.size();
        h.push_back(h[s - order] ^ h[s - tap]);
    }
    return std::vector<int>(h.end() - n, h.end());
}

// the first n generator bits after reset (or after a sequence change), from its words as they come
std::vector<int> first_words(Bench& b, size_t n) {
    std::vector<int> got;
    for (int cyc = 0; cyc < 40 && got.size() < n; ++cyc) {
        bool en = b.m->word_en_o;
        b.tick();
        if (en) {
            Word80 w = get80(b.m->prbs_o);
            got.insert(got.end(), w.b.begin(), w.b.end());
        }
    }
    got.resize(n);
    return got;
}

void test_prbs(Bench& b) {
    // The generator's first three words against the recurrences, worked here without the generator's
    // shortcut (b[n-28] xor b[n-24] for PRBS7). PRBS7: the seed is the first 31 bits of PRBS7 from seven ones
    // (1111111, then b[k] = b[k-7] xor b[k-6]); the first word continues them.
    b.reset();
    std::vector<int> seed7(7, 1);
    while (seed7.size() < 31) seed7.push_back(seed7[seed7.size() - 7] ^ seed7[seed7.size() - 6]);
    check(first_words(b, 240) == ref_prbs(7, 6, 240, seed7),
          "prbs: PRBS7 generator's first 240 bits continue PRBS7 from seven ones (b[k] is b[k-7] xor b[k-6])");
    // PRBS31 (CTRL[3]): reseeded with 31 ones, then b[k] = b[k-31] xor b[k-28]
    b.reset();
    b.write(0x00, 0x0009);
    check(first_words(b, 240) == ref_prbs(31, 28, 240), "prbs: PRBS31 generator's first 240 bits after 31 ones follow b[k-31] xor b[k-28]");
    // and back to PRBS7: reseeded, the same first words as after reset
    b.write(0x00, 0x0001);
    check(first_words(b, 240) == ref_prbs(7, 6, 240, seed7), "prbs: back to PRBS7, the generator starts again from its seed");

    b.reset();
    PrbsFeed f;
    f.words(b, 4);
    f.write(b, 0x00, 0x0101);  // CTRL: enable, err_clr (the checker restarts and fills its history)
    f.words(b, 2000);
    check(b.m->prbs_err_o == 0, "prbs: PRBS7, 2000 clean words (160,000 bits): 0 errors", std::to_string(b.m->prbs_err_o));

    // ten isolated flips, 97 bits apart: each counts 3 (the bit and the two taps it feeds): 30
    for (int i = 0; i < 10; ++i) f.flips.push_back(f.fed + 400 + 97 * i);
    f.words(b, 40);
    check(b.m->prbs_err_o == 30, "prbs: PRBS7, 10 isolated flips count 30", std::to_string(b.m->prbs_err_o));
    // two adjacent flips p, p + 1: syndromes p, p+6, p+7 and p+1, p+7, p+8; p+7 cancels: 4 more, 34
    f.flips = {f.fed + 300, f.fed + 301};
    f.words(b, 20);
    check(b.m->prbs_err_o == 34, "prbs: PRBS7, two adjacent flips count 4 (one syndrome cancels)",
          std::to_string(b.m->prbs_err_o));

    // PRBS31: the generator switches with CTRL[3]; the checker restarts with err_clr
    f.write(b, 0x00, 0x0009);
    f.words(b, 4);
    f.write(b, 0x00, 0x0109);
    f.words(b, 2000);
    check(b.m->prbs_err_o == 0, "prbs: PRBS31, 2000 clean words: 0 errors", std::to_string(b.m->prbs_err_o));
    f.flips.clear();
    for (int i = 0; i < 7; ++i) f.flips.push_back(f.fed + 500 + 113 * i);
    f.words(b, 40);
    check(b.m->prbs_err_o == 21, "prbs: PRBS31, 7 isolated flips count 21", std::to_string(b.m->prbs_err_o));
    // adjacent flips in PRBS31: syndromes p, p+28, p+31 and p+1, p+29, p+32: none shared, 6 more, 27
    f.flips = {f.fed + 300, f.fed + 301};
    f.words(b, 20);
    check(b.m->prbs_err_o == 27, "prbs: PRBS31, two adjacent flips count 6", std::to_string(b.m->prbs_err_o));

    // an inverted stream: clean with prbs_inv (CTRL[4]); every bit counted without, 80 a word, saturating
    f.flips.clear();
    f.invert = true;
    f.write(b, 0x00, 0x0119);  // PRBS31, inv, err_clr
    f.words(b, 300);
    check(b.m->prbs_err_o == 0, "prbs: inverted PRBS31 with prbs_inv: 0 errors", std::to_string(b.m->prbs_err_o));
    f.write(b, 0x00, 0x0109);  // not inverted, err_clr
    f.words(b, 101);
    unsigned e100 = b.m->prbs_err_o;
    check(e100 >= 7840 && e100 <= 8080 && e100 % 80 == 0, "prbs: inverted stream without prbs_inv counts 80 a word",
          std::to_string(e100) + " after 101 words");
    f.words(b, 900);
    check(b.m->prbs_err_o == 65535, "prbs: the counter saturates at 65535", std::to_string(b.m->prbs_err_o));
    f.write(b, 0x00, 0x0119);  // err_clr (the pulse acts on the next edge)
    f.step(b);
    check(b.m->prbs_err_o == 0, "prbs: err_clr clears the counter", std::to_string(b.m->prbs_err_o));
    f.write(b, 0x00, 0x0001);
}

// ---------------------------------------------------------------------------------------------------------
// Registers
// ---------------------------------------------------------------------------------------------------------
void test_registers(Bench& b) {
    b.reset();
    struct R {
        unsigned addr, reset;
        const char* name;
    };
    const R regs[] = {{0x00, 0x0001, "CTRL"},      {0x01, 0x013b, "GAIN"},     {0x02, 0x0427, "LOCK_WIN"},
                      {0x03, 0x0100, "LOCK_ITHR"}, {0x04, 0x2010, "LOCK_VOTE"}, {0x05, 0x0800, "LOCK_ILIM"},
                      {0x06, 0x100a, "TIMEOUT"},   {0x07, 0x0000, "FORCE_CODE"}, {0x08, 0x0000, "CODE_OFFSET"},
                      {0x09, 0x0000, "LOCK_PERR"}, {0x0a, 0xb162, "FREQ_DET"},
                      {0x0b, 0xc772, "CTLE"},      {0x1a, 0x0002, "CTLE_STATE"},
                      {0x1b, 0x0000, "CTLE_SPAN01"}, {0x1c, 0x0000, "CTLE_SPAN23"},
                      {0x18, 0x0000, "FD_EST"},    {0x19, 0x0000, "FD_STATE"},
                      {0x10, 0x0000, "STATUS"},    {0x11, 0x0000, "CODE"},     {0x12, 0x0000, "INTEG"},
                      {0x13, 0x0000, "PRBS_ERR"},  {0x1f, 0x0000, "unused 0x1f"}};
    for (const R& r : regs) {
        unsigned v = b.read(r.addr);
        check(v == r.reset, std::string("registers: ") + r.name + " reads its reset value " + hex(r.reset), hex(v));
    }
    b.write(0x03, 0x1234);
    b.write(0x12, 0xbeef);  // read-only: ignored
    check(b.read(0x03) == 0x1234 && b.read(0x12) == 0, "registers: LOCK_ITHR written and read back; INTEG ignores writes");
    b.write(0x00, 0x0301);  // the pulse bits read 0
    check(b.read(0x00) == 0x0001, "registers: CTRL's pulse bits read 0", hex(b.read(0x00)));
    b.write(0x03, 0x0100);
    b.write(0x0a, 0xffff);  // FREQ_DET: bits 3:2 are not kept
    check(b.read(0x0a) == 0xfff3, "registers: FREQ_DET written 0xffff reads 0xfff3", hex(b.read(0x0a)));
    b.write(0x0a, 0xb162);
    b.write(0x0b, 0xfffb);  // CTLE: bit 3 is the start pulse, read 0 (adapt_en off here)
    check(b.read(0x0b) == 0xfff3, "registers: CTLE written 0xfffb reads 0xfff3 (the start bit reads 0)", hex(b.read(0x0b)));
    b.write(0x0b, 0xc772);
}

// ---------------------------------------------------------------------------------------------------------
// The CTLE's lines (ctle_o = pk3 pk2 pk1, ctle_o[0] = pk1) from the manual setting (CTLE[1:0], adapt_en 0).
// Worked from the interface: setting s has pk1..pk_s high: 0 -> 000, 1 -> 001, 2 -> 011, 3 -> 111; after
// reset setting 2 (011). The lines are registered: they follow a write one clk_i edge after it. CTLE_STATE
// [1:0] reads the setting on the lines. Written in the order 3, 0, 1, 2 and 1, 3 (each step both ways).
// ---------------------------------------------------------------------------------------------------------
void test_ctle_manual(Bench& b) {
    b.reset();
    check(b.m->ctle_o == 3 && (b.read(0x1a) & 3) == 2, "ctle: after reset the lines read 011 (setting 2) and CTLE_STATE[1:0] 2",
          hex(b.m->ctle_o) + ", " + hex(b.read(0x1a)));
    const unsigned thermo[4] = {0x0, 0x1, 0x3, 0x7};
    std::string bad;
    for (unsigned s : {3u, 0u, 1u, 2u, 1u, 3u}) {
        const unsigned before = b.m->ctle_o;
        b.m->reg_we_i = 1;
        b.m->reg_addr_i = 0x0b;
        b.m->reg_wdata_i = 0xc770 | s;
        b.tick();  // the register takes the write on this edge
        b.m->reg_we_i = 0;
        if (b.m->ctle_o != before) bad += " lines moved on the write's own edge;";
        b.tick();  // the lines on the next
        if (b.m->ctle_o != thermo[s]) bad += " setting " + std::to_string(s) + " lines " + hex(b.m->ctle_o);
        if ((b.read(0x1a) & 3) != s) bad += " setting " + std::to_string(s) + " CTLE_STATE " + hex(b.read(0x1a));
        for (int i = 0; i < 8; ++i) b.tick();
        if (b.m->ctle_o != thermo[s]) bad += " setting " + std::to_string(s) + " lines moved later";
    }
    check(bad.empty(), "ctle: manual settings 3, 0, 1, 2, 1, 3 give the lines 111, 000, 001, 011, 001, 111 one edge after the write", bad);
    b.write(0x0b, 0xc772);
}

// ---------------------------------------------------------------------------------------------------------
// The whole logic: the vote's polarity, freeze, and the sequencer's time-out
// ---------------------------------------------------------------------------------------------------------
// one word = two cycles of data_i/edge_i
void top_word(Bench& b, const Word80& d, const Word80& e) {
    b.m->data_i = half40(d, 0);
    b.m->edge_i = half40(e, 0);
    b.tick();
    b.m->data_i = half40(d, 1);
    b.m->edge_i = half40(e, 1);
    b.tick();
}

void test_top_loop(Bench& b) {
    b.reset();
    Word80 alt, early, late;
    for (int n = 0; n < 80; ++n) alt.b[n] = n & 1;
    for (int n = 0; n < 80; ++n) early.b[n] = alt.b[n];  // e[i] = d[i]: every pair early
    for (int n = 0; n < 80; ++n) late.b[n] = alt.b[(n + 1) % 80];
    // 20 words to pass Wait (16 words) and the pipeline
    for (int i = 0; i < 20; ++i) top_word(b, alt, early);
    int i0 = b.integ(), c0 = b.m->code_o;
    bool step8 = true;
    for (int i = 0; i < 40; ++i) {
        int before = b.integ();
        top_word(b, alt, early);
        step8 = step8 && b.integ() - before == 8;
    }
    int dc = (b.m->code_o - c0 + 64) % 64;
    // 40 words of up votes with the default gains: I rises Ki = 8 a word (320); the phase gains
    // 40 x 2048 + 40 I0 + 8 (0 + ... + 39) = 81920 + 40 I0 + 6240 LSB, with I0 a few tens: 21.5 to 22 codes
    check(step8 && b.integ() - i0 == 320 && dc >= 21 && dc <= 23, "top: early words raise the integrator 8 a word and the code",
          "I " + std::to_string(i0) + " -> " + std::to_string(b.integ()) + ", code +" + std::to_string(dc));
    bool down8 = true;
    for (int i = 0; i < 10; ++i) {
        int before = b.integ();
        top_word(b, alt, late);
        if (i >= 3) down8 = down8 && before - b.integ() == 8;  // the first words still carry early votes in the pipeline
    }
    check(down8, "top: late words lower the integrator 8 a word");
    b.write(0x00, 0x0003);  // freeze
    for (int i = 0; i < 4; ++i) top_word(b, alt, late);  // the votes and the step already under way
    int i1 = b.integ(), c1 = b.m->code_o;
    for (int i = 0; i < 30; ++i) top_word(b, alt, late);
    check(b.integ() == i1 && b.m->code_o == c1, "top: a frozen loop holds code and integrator");
    b.write(0x00, 0x0001);

    // the sequencer's time-out on a stream without transitions: no vote ever, so never phase locked. Wait holds
    // 16 words, then Train times out after 10 x 256 = 2560 words: the flag rises about 2576 words after reset.
    b.reset();
    Word80 zero;
    long words = 0, at = -1;
    bool locked = false;
    for (; words < 3000 && at < 0; ++words) {
        top_word(b, zero, zero);
        locked = locked || b.m->locked_o;
        if (b.m->timeout_o) at = words;
    }
    check(at >= 2570 && at <= 2585 && !locked, "top: no transitions: never locked, time-out flag after 2576 words",
          "flag after " + std::to_string(at) + " words");
    unsigned st = b.read(0x10);
    check(((st >> 8) & 0xF) == 1 && (st & 8), "top: STATUS shows the flag and one retry", hex(st));
    b.write(0x10, 0x0008);
    b.tick();
    check(!b.m->timeout_o && !(b.read(0x10) & 8), "top: writing 1 to STATUS[3] clears the flag");
    for (words = 0; words < 2700 && !b.m->timeout_o; ++words) top_word(b, zero, zero);
    check(b.m->timeout_o && ((b.read(0x10) >> 8) & 0xF) == 2, "top: the sequencer retries and times out again",
          std::to_string(words) + " words");
}

// ---------------------------------------------------------------------------------------------------------
// The sequencer through the whole logic (STATUS: [6:5] its state, 0 Wait, 1 Train, 2 Track, 3 Idle; [3] the
// time-out flag, [4] the lost-lock flag, [11:8] retries), on words without transitions (no vote: never
// locked) or of early pairs (every word votes up: the integrator rises Ki = 8 a word).
// ---------------------------------------------------------------------------------------------------------
int seq_state(Bench& b) { return static_cast<int>((b.read(0x10) >> 5) & 3); }
int seq_retries(Bench& b) { return static_cast<int>((b.read(0x10) >> 8) & 15); }

void test_sequencer(Bench& b) {
    Word80 zero, alt, early;
    for (int n = 0; n < 80; ++n) alt.b[n] = early.b[n] = n & 1;
    auto words = [&](const Word80& d, const Word80& e, int n) {
        for (int i = 0; i < n; ++i) top_word(b, d, e);
    };
    // enable 0: Idle (3) within a word; the loop holds its integrator and code under early words; enable 1
    // with freeze (CTRL 0x0003): Idle leaves for Wait at once (this cut's finding c: the hold kept it in Idle),
    // and Wait's timer stands while frozen (still 0 after 40 words); unfrozen, still Wait after 13 words, Train
    // after the 16 words of Wait
    b.reset();
    words(alt, early, 40);                  // Wait 16 words, then Train: I rises
    const int s_train = seq_state(b);
    b.write(0x00, 0x0000);
    words(alt, early, 4);                   // the votes under way
    const int s_idle = seq_state(b), i_idle = b.integ(), c_idle = b.m->code_o;
    words(alt, early, 30);
    const bool held = b.integ() == i_idle && b.m->code_o == c_idle && b.m->lock_state_o == 0;
    check(s_train == 1 && s_idle == 3 && held, "sequencer: enable 0 goes to Idle; the loop holds (I, code) and lock is cleared",
          "states " + std::to_string(s_train) + " " + std::to_string(s_idle) + ", I " + std::to_string(i_idle) + " -> " +
              std::to_string(b.integ()));
    b.write(0x00, 0x0002);                  // freeze, not enabled: still Idle
    words(zero, zero, 2);
    const int s_frozen_idle = seq_state(b);
    b.write(0x00, 0x0003);                  // enabled and frozen
    words(zero, zero, 2);
    const int s_wait = seq_state(b);
    words(zero, zero, 40);
    const int s_wait40 = seq_state(b);
    b.write(0x00, 0x0001);
    words(zero, zero, 13);
    const int s_wait15 = seq_state(b);
    words(zero, zero, 5);
    check(s_frozen_idle == 3 && s_wait == 0 && s_wait40 == 0 && s_wait15 == 0 && seq_state(b) == 1,
          "sequencer: Idle leaves for Wait with enable set while frozen; Wait's 16 words stand while frozen",
          std::to_string(s_frozen_idle) + std::to_string(s_wait) + std::to_string(s_wait40) + std::to_string(s_wait15) +
              std::to_string(seq_state(b)));
    // restart (CTRL[9]): from Train with I raised by early words, the integrator is cleared (I 0 within a
    // word), Wait (0) for 16 words (still Wait 13 words after the restart's word), then Train
    words(alt, early, 60);
    const int i_before = b.integ();
    b.write(0x00, 0x0201);
    words(zero, zero, 1);
    const int i_after = b.integ(), s_restart = seq_state(b);
    words(zero, zero, 12);
    const int s_15 = seq_state(b);
    words(zero, zero, 5);
    check(i_before >= 300 && i_after == 0 && s_restart == 0 && s_15 == 0 && seq_state(b) == 1,
          "sequencer: restart clears the integrator, waits 16 words, trains",
          "I " + std::to_string(i_before) + " -> " + std::to_string(i_after) + ", states " + std::to_string(s_restart) +
              std::to_string(s_15) + std::to_string(seq_state(b)));

    // WAIT = 0 (TIMEOUT 0x0001: no words in Wait, time-out after 256 words) (this cut's finding d). Early
    // words raise I 8 a word: about 2,000 at the time-out, which clears it. The lock detector, cleared in Wait,
    // must take the cleared integrator as its first window's start: with words without transitions after
    // the time-out (the few early votes still in the pipeline add at most 4 x 8), the first window's |dI|
    // (LOCK_DI, 128 words) is at most 64. Before, Wait lasted the clear pulse's cycle alone, the detector took
    // I from before the clear, and LOCK_DI read about 2,000.
    b.reset();
    b.write(0x06, 0x0001);
    long n = 0;
    while (!b.m->timeout_o && n < 400) {
        top_word(b, alt, early);
        ++n;
    }
    words(zero, zero, 140);
    const unsigned di = b.read(0x14);
    check(b.m->timeout_o && di <= 64, "sequencer: WAIT 0: the first window after a time-out's clear starts from the cleared integrator",
          "time-out after " + std::to_string(n) + " words, LOCK_DI " + std::to_string(di) + ", I " + std::to_string(b.integ()));
    // retries saturate at 15: each retry is about 256 words (Train) + 1 (Wait); after 17 more time-outs, 15
    b.write(0x10, 0x0008);
    int max_retries = 0, timeouts = 1;
    for (long k = 0; k < 17 * 260 + 100; ++k) {
        top_word(b, zero, zero);
        max_retries = std::max(max_retries, seq_retries(b));
        if (b.read(0x10) & 8) {   // count each time-out by its flag, then clear the flag
            ++timeouts;
            b.write(0x10, 0x0008);
        }
    }
    check(seq_retries(b) == 15 && max_retries == 15 && timeouts >= 17, "sequencer: retries saturate at 15",
          "retries " + std::to_string(seq_retries(b)) + " after " + std::to_string(timeouts) + " time-outs");
    // TIMEOUT 0 (no time-out): 3,000 words without transitions, still Train, no flag, no retry
    b.reset();
    b.write(0x06, 0x1000);
    words(zero, zero, 3000);
    check(seq_state(b) == 1 && !b.m->timeout_o && seq_retries(b) == 0, "sequencer: TIMEOUT 0: no time-out in 3,000 words",
          "state " + std::to_string(seq_state(b)) + ", flag " + std::to_string(b.m->timeout_o));
}

// ---------------------------------------------------------------------------------------------------------
// The ideal-sampler loop: far-end bits of 100 ps, PRBS7; the receiver's phases run at 400 ps x (1 - ppm 1e-6);
// sampler j of the four data (edge) samplers takes its rotator's ideal phase (interpolated from the lines,
// unwrapped) plus 0 or 200 ps; each instant has 1 ps rms Gaussian jitter; the slice's words reach data_i
// `slice_cycles` clk_i cycles after they are sampled.
// ---------------------------------------------------------------------------------------------------------
struct LoopResult {
    bool locked = false, timed_out = false;
    double lock_us = -1;
    long errors_after = -1, words_after = 0;
    int integ = 0;
    int drops = 0;                    // falls of locked_o after the first lock
};

struct LoopCase {
    double ppm = 0, tx_phase_ps = 0;
    long max_words = 3500;
    unsigned seed = 1, ctrl = 0x0001;
    int slice_cycles = 3;             // the slice's delay from the samplers to data_i, clk_i cycles
    double sj_uipp = 0, sj_hz = 0;    // sinusoidal jitter of the far end, switched on when the checker is cleared
    long words_after = 1000;          // words counted by the checker after lock (from 100 words after it)
    std::function<void(Bench&, long)> hook;  // called before each tick from the lock on, with the cycles since it
    // the CTLE's adaptation cases: register writes right after reset (after CTRL); a corruption of each
    // cycle's 40 data bits from the setting on ctle_o and the data rotators' offset from the edge rotators
    // (codes, from the lines' phases); a per-cycle trace (rot_o, integrator, lock state, ctle_o, PRBS_ERR)
    std::vector<std::pair<unsigned, unsigned>> writes;
    std::function<uint64_t(int setting, int offset, uint64_t d)> corrupt;
    std::vector<uint64_t>* trace = nullptr;
};

LoopResult ideal_loop(Bench& b, const LoopCase& lc) {
    b.reset();
    if (lc.ctrl != 0x0001) b.write(0x00, lc.ctrl);
    for (auto [a, v] : lc.writes) b.write(a, v);
    std::mt19937 rng(lc.seed);
    std::normal_distribution<double> jit(0.0, 1.0);
    const double period = 400.0 * (1.0 - lc.ppm * 1e-6);
    std::vector<int> tx = ref_prbs(7, 6, 127);
    double sj_amp_ps = 0, sj_t0 = 0;
    auto tx_bit = [&](double t) {
        double x = sj_amp_ps * std::sin(2.0 * M_PI * lc.sj_hz * (t - sj_t0) * 1e-12);
        long k = static_cast<long>(std::floor((t - lc.tx_phase_ps - x) / 100.0));
        return tx[static_cast<size_t>(((k % 127) + 127) % 127)];
    };
    // unwrapped rotator phases from reset codes 0, 8, 16, 24: 0, 50, 100, 150 ps
    std::array<double, 4> unwrapped{0, 50, 100, 150};
    std::array<double, 4> last{0, 50, 100, 150};
    std::deque<std::pair<uint64_t, uint64_t>> pipe(lc.slice_cycles, {0, 0});
    LoopResult r;
    long cycle = 0, lock_cycle = -1, clear_cycle = -1;
    int last_offset = 0, offset_held = 0;   // the corruption's offset (lc.corrupt)
    const double t0 = 100000.0;  // the receiver starts well inside the far end's stream
    while (cycle < lc.max_words * 2) {
        for (int k = 0; k < 4; ++k) {
            double p = phase_ps(parse(b.rot(k)));
            unwrapped[k] += wrap200(p - last[k]);
            last[k] = p;
        }
        // the 40 bits of this cycle: bit n = 4 g + j at t0 + (10 cycle + g) period + phase
        uint64_t d = 0, e = 0;
        for (int n = 0; n < 40; ++n) {
            int g = n / 4, j = n % 4;
            double base = t0 + (10.0 * cycle + g) * period;
            double pd = (j % 2 == 0 ? unwrapped[0] : unwrapped[2]) + (j >= 2 ? 200.0 : 0.0);
            double pe = (j % 2 == 0 ? unwrapped[1] : unwrapped[3]) + (j >= 2 ? 200.0 : 0.0);
            if (tx_bit(base + pd + jit(rng))) d |= 1ull << n;
            if (tx_bit(base + pe + jit(rng))) e |= 1ull << n;
        }
        if (lc.corrupt) {
            // the offset as the lines show it, taken when it has stood two cycles: for one cycle the two
            // rotators differ by one code more when one of them makes a two-cycle boundary step (its phase
            // moves in the second cycle going down) and the other a one-cycle step; that is the edge
            // rotator's retiming, not the data samplers' offset from the eye
            const unsigned l = b.m->ctle_o;
            const int setting = static_cast<int>((l & 1u) + ((l >> 1) & 1u) + ((l >> 2) & 1u));
            const int now = static_cast<int>(std::lround((unwrapped[0] - unwrapped[1] + 50.0) / 6.25));
            if (now == last_offset) offset_held = now;
            last_offset = now;
            d = lc.corrupt(setting, offset_held, d);
        }
        pipe.push_back({d, e});
        b.m->data_i = pipe.front().first;
        b.m->edge_i = pipe.front().second;
        pipe.pop_front();
        if (lc.hook && lock_cycle >= 0) lc.hook(b, cycle - lock_cycle);
        const bool was_locked = b.m->locked_o;
        b.tick();
        ++cycle;
        if (lock_cycle >= 0 && was_locked && !b.m->locked_o) ++r.drops;
        if (b.m->locked_o && lock_cycle < 0) {
            lock_cycle = cycle;
            r.locked = true;
            r.lock_us = cycle * 4e-3;
        }
        if (b.m->timeout_o) r.timed_out = true;
        if (lc.trace) {
            lc.trace->push_back(b.m->rot_o);
            lc.trace->push_back(static_cast<uint64_t>(static_cast<uint16_t>(b.integ())) |
                                (static_cast<uint64_t>(b.m->lock_state_o) << 16) |
                                (static_cast<uint64_t>(b.m->ctle_o) << 18) |
                                (static_cast<uint64_t>(b.m->prbs_err_o) << 24));
        }
        // once locked: clear the checker 100 words later (and start the jitter), then count over words_after
        if (lock_cycle >= 0 && clear_cycle < 0 && cycle == lock_cycle + 200) {
            b.m->reg_we_i = 1;
            b.m->reg_addr_i = 0x00;
            b.m->reg_wdata_i = 0x0100 | lc.ctrl;
            clear_cycle = cycle;
            sj_amp_ps = 0.5 * lc.sj_uipp * 100.0;
            sj_t0 = t0 + 10.0 * cycle * period;
        }
        if (clear_cycle >= 0 && cycle >= clear_cycle + 2 * lc.words_after) break;
    }
    if (clear_cycle >= 0) {
        r.errors_after = b.m->prbs_err_o;
        r.words_after = (cycle - clear_cycle) / 2;
    }
    r.integ = b.integ();
    return r;
}

std::string describe(const LoopResult& r) {
    char d[220];
    std::snprintf(d, sizeof d, "locked %d at %.2f us, time-out %d, checker errors %ld in %ld words after lock, I %d",
                  r.locked, r.lock_us, r.timed_out, r.errors_after, r.words_after, r.integ);
    return d;
}

void test_ideal_loop(Bench& b) {
    // lock at 0 and +-300 ppm from three far-end phases each; the integrator at ppm / 0.1907 LSB, within 15 %
    // of 1573 (300 ppm)
    for (double ppm : {0.0, 300.0, -300.0}) {
        for (double ph : {0.0, 37.0, 71.0}) {
            LoopCase lc;
            lc.ppm = ppm;
            lc.tx_phase_ps = ph;
            lc.seed = 1 + static_cast<unsigned>(ph);
            LoopResult r = ideal_loop(b, lc);
            double want = ppm / (781.25 / 4096.0);
            bool integ_ok = std::fabs(r.integ - want) <= 0.15 * 1573;
            check(r.locked && r.lock_us <= 20.0 && !r.timed_out && r.errors_after == 0 && integ_ok,
                  "ideal-sampler loop: " + std::to_string(static_cast<int>(ppm)) + " ppm, far-end phase " +
                      std::to_string(static_cast<int>(ph)) + " ps: lock within 20 us, no error after lock",
                  describe(r));
        }
    }
    // a longer slice delay (6 clk_i cycles instead of 3): still locks at +-300 ppm
    for (double ppm : {300.0, -300.0}) {
        LoopCase lc;
        lc.ppm = ppm;
        lc.tx_phase_ps = 37;
        lc.slice_cycles = 6;
        LoopResult r = ideal_loop(b, lc);
        check(r.locked && r.lock_us <= 20.0 && r.errors_after == 0,
              "ideal-sampler loop: " + std::to_string(static_cast<int>(ppm)) + " ppm with 6 cycles of slice delay: lock, no error",
              describe(r));
    }
    // sinusoidal jitter of 1.0 UIpp at 400 kHz at +300 ppm, from 100 words after lock: no error in 1,600 words
    // (two jitter periods of 312.5 words, 128,000 bits); the ideal sampler has no channel, so this checks the
    // loop's tracking alone, not the specification's row (which is the model's)
    {
        LoopCase lc;
        lc.ppm = 300;
        lc.tx_phase_ps = 37;
        lc.sj_uipp = 1.0;
        lc.sj_hz = 4e5;
        lc.words_after = 1600;
        LoopResult r = ideal_loop(b, lc);
        check(r.locked && r.errors_after == 0, "ideal-sampler loop: +300 ppm, 1.0 UIpp at 400 kHz: no error in 1,600 words",
              describe(r));
    }
    for (double ppm : {1000.0, -1000.0}) {
        LoopCase lc;
        lc.ppm = ppm;
        lc.tx_phase_ps = 37;
        lc.max_words = 3000;
        lc.seed = 5;
        LoopResult r = ideal_loop(b, lc);
        check(!r.locked && r.timed_out, "ideal-sampler loop: " + std::to_string(static_cast<int>(ppm)) +
                                            " ppm (beyond the 781 ppm slew): never locks, times out",
              describe(r));
        // not a check: the same case with CTRL[5] any_data (phase lock judged by the votes alone), printed for
        // comparison; the votes alone are known to false-lock in some such cases (pl_lock_detector's header)
        lc.ctrl = 0x0021;
        LoopResult a = ideal_loop(b, lc);
        std::printf("note: ideal-sampler loop at %d ppm with any_data (votes alone): %s\n", static_cast<int>(ppm),
                    describe(a).c_str());
    }
}

// ---------------------------------------------------------------------------------------------------------
// The loop filter's shift clamp and its -4096 cases (rtl/pl_loop_filter.sv: "shifts above 12 are taken as
// 12"; I is limited to -4095 .. +4095, so I + Ki v = -4096 is taken as -4095; S = P + I + Kp v = -4096 is one
// code down with P = 0 and no slew, S = -4097 is slew limited). Gains are set two cycles before a vote.
// ---------------------------------------------------------------------------------------------------------
void lf_gains(Bench& b, int kp_shift, int ki_shift, int ki_en) {
    b.m->lf_kp_shift_i = kp_shift;
    b.m->lf_ki_shift_i = ki_shift;
    b.m->lf_ki_en_i = ki_en;
    b.tick();
    b.tick();
}

void test_loop_clamp(Bench& b) {
    // A. kp_shift 12 (the largest the loop allows: Kp = 4096, one code a vote) and 13, 14, 15 (taken as 12),
    //   first order, from reset (code 0, I 0, P 0):
    //   one up: S = 0 + 0 + 4096 = 4096 -> code 1, P 0, no slew (S < 8192);
    //   one down: S = 0 + 0 - 4096 = -4096 -> code 0, P = -4096 + 4096 = 0, no slew (S >= -4096).
    //   Unclamped, shift 13 would give Kp 8192: S = 8192 -> slew, P 4095 (and -8192: slew, P 0); shift 11
    //   (a clamp one short) S = 2048: code 0, P 2048. Shift 15 unclamped is 1 << 15, -32768 in 16 bits.
    for (int shift : {12, 13, 14, 15}) {
        b.reset();
        lf_gains(b, shift, 0, 0);
        lf_vote(b, +1);
        expect_lf(b, "kp_shift " + std::to_string(shift) + " (Kp 4096): 1 up: code 1, P 0, no slew", 1, 0, 0, 0);
        lf_vote(b, -1);
        expect_lf(b, "kp_shift " + std::to_string(shift) + ": then 1 down, S = -4096: code 0, P 0, no slew", 0, 0, 0, 0);
    }
    // B. kp_shift 15, ki_shift 15 (both taken as 12: Kp = Ki = 4096), second order, from reset:
    //   down 1: S = 0 + 0 - 4096 = -4096 -> code 63, P 0, no slew; I = 0 - 4096 = -4096 -> -4095 (the -4096 case)
    //   down 2: S = 0 - 4095 - 4096 = -8191 -> code 62, P cut to 0, slew; I = -8191 -> -4095
    //   up 3:   S = 0 - 4095 + 4096 = 1 -> code 62, P 1; I = -4095 + 4096 = 1
    //           (Ki unclamped at 8192: I = 4095; a clamp to 11, Ki 2048: I = -2047)
    //   up 4:   S = 1 + 1 + 4096 = 4098 -> code 63, P 2; I = 4097 -> 4095
    //   up 5:   S = 2 + 4095 + 4096 = 8193 -> code 0, P cut to 4095, slew; I 4095
    b.reset();
    lf_gains(b, 15, 15, 1);
    lf_vote(b, -1);
    expect_lf(b, "Kp = Ki = 4096 (shifts 15): 1 down: code 63, I -4096 taken as -4095, P 0, no slew", 63, -4095, 0, 0);
    lf_vote(b, -1);
    expect_lf(b, "shifts 15: 2 downs: code 62, I -4095, P cut to 0, slew", 62, -4095, 0, 1);
    lf_vote(b, +1);
    expect_lf(b, "shifts 15: then 1 up: code 62, I 1, P 1", 62, 1, 1, 0);
    lf_vote(b, +1);
    expect_lf(b, "shifts 15: 2 ups: code 63, I 4097 taken as 4095, P 2", 63, 4095, 2, 0);
    lf_vote(b, +1);
    expect_lf(b, "shifts 15: 3 ups: code 0 (wraps), P cut to 4095, slew", 0, 4095, 4095, 1);
    // C. The integrator at its negative end with Ki = 1 (I + Ki v = -4096 through a small gain), Kp = 1:
    //   kp_shift 0, ki_shift 12, down: S = 0 + 0 - 1 = -1 -> code 63, P 4095; I = -4096 -> -4095
    //   then ki_shift 0: down: S = 4095 - 4095 - 1 = -1 -> code 62, P 4095; I = -4096 -> -4095
    //   up: S = 4095 - 4095 + 1 = 1 -> code 62, P 1; I = -4094
    //   (without the -4096 case I would read -4096 and then -4095, and the up's S would be 0: P 0)
    b.reset();
    lf_gains(b, 0, 12, 1);
    lf_vote(b, -1);
    expect_lf(b, "Kp 1, Ki 4096: 1 down: code 63, I -4095, P 4095", 63, -4095, 4095, 0);
    lf_gains(b, 0, 0, 1);
    lf_vote(b, -1);
    expect_lf(b, "then Ki 1: 1 down at I -4095: I + Ki v = -4096 taken as -4095, code 62, P 4095", 62, -4095, 4095, 0);
    lf_vote(b, +1);
    expect_lf(b, "then 1 up: I -4094, code 62, P 1", 62, -4094, 1, 0);
    b.reset();
}

// ---------------------------------------------------------------------------------------------------------
// The decoder's tie: a target exactly half a turn (32 codes) away. rtl/pl_rotator_decoder.sv: "on a tie of 32
// it moves down" (diff = target - code = 32 has bit 5 set). After the first step the difference is 33, the
// shorter way is down, so it keeps walking down: 32 steps, each one code down, to the target. Walking up (the
// other reading of a tie) would show code + 1 first; turning round after one step would show code + 1 second.
// The three cases start inside an octant (0), at an octant's first code (8: the first step, 8 -> 7, crosses a
// boundary in two cycles) and at 45.
// ---------------------------------------------------------------------------------------------------------
void test_decoder_tie(Bench& b) {
    b.reset();
    b.tick();  // the line watch takes its first cycle after reset as its reference: no step in it
    for (auto [from, to] : {std::pair<int, int>{0, 32}, {8, 40}, {45, 13}}) {
        dec_walk(b, from);
        std::vector<int> path;
        for (int i = 0; i < 40 && b.m->dec_code_o != to; ++i) {
            dec_step(b, to);
            path.push_back(b.m->dec_code_o);
        }
        bool down = path.size() == 32 && b.m->dec_code_o == to;
        for (size_t i = 0; down && i < path.size(); ++i) down = path[i] == ((from - 1 - static_cast<int>(i)) % 64 + 64) % 64;
        std::string d = std::to_string(path.size()) + " steps, ending at " + std::to_string(b.m->dec_code_o) + "; first codes";
        for (size_t i = 0; i < path.size() && i < 3; ++i) d += " " + std::to_string(path[i]);
        check(down, "decoder: tie " + std::to_string(from) + " -> " + std::to_string(to) +
                        " (32 away) walks down one code a step, 32 steps, never turning", d);
    }
}

// ---------------------------------------------------------------------------------------------------------
// The register map (rtl/pl_regs.sv), table-driven: a register added to the map is one more row of reg_map
// below ({address, name, Access::rw, the mask of its stored bits} or {address, name, Access::ro, 0}), and
// its address then leaves the unused set by itself. rw rows give
// the bits that are stored and read back (the others are reserved or write-1 pulses, and read 0); ro rows are
// read-only; every address not in the table is unused (reads 0, writes ignored).
//   1. each rw register written with eight patterns (0x5555, 0xaaaa, 0x3333, 0xcccc, 0x0f0f, 0xf0f0, 0x00ff,
//      0xff00: every bit 0 and 1, and every pair of bits unequal in one of them) reads back pattern & mask;
//   2. every rw register holding a different value at once reads its own (no two addresses share a register);
//   3. with the loop and sequencer held (CTRL's enable off: Idle; data_i 0), 0xffff written to each ro and
//      unused address changes no rw register and no ro register, and unused addresses read 0.
// ---------------------------------------------------------------------------------------------------------
enum class Access { rw, ro };
struct RegRow {
    unsigned addr;
    const char* name;
    Access access;
    unsigned mask;  // rw: the bits stored and read back
};
const RegRow reg_map[] = {
    {0x00, "CTRL", Access::rw, 0x003f},        // [5:0]; [8] err_clr and [9] restart are pulses that read 0
    {0x01, "GAIN", Access::rw, 0x01ff},        {0x02, "LOCK_WIN", Access::rw, 0x0fff},
    {0x03, "LOCK_ITHR", Access::rw, 0xffff},   {0x04, "LOCK_VOTE", Access::rw, 0xffff},
    {0x05, "LOCK_ILIM", Access::rw, 0xffff},   {0x06, "TIMEOUT", Access::rw, 0xffff},
    {0x07, "FORCE_CODE", Access::rw, 0x003f},  {0x08, "CODE_OFFSET", Access::rw, 0x003f},
    {0x09, "LOCK_PERR", Access::rw, 0x00ff},   {0x0a, "FREQ_DET", Access::rw, 0xfff3},  // [3:2] read 0
    {0x0b, "CTLE", Access::rw, 0xfff7},        // [3] start is a pulse that reads 0
    {0x10, "STATUS", Access::ro, 0},           {0x11, "CODE", Access::ro, 0},
    {0x12, "INTEG", Access::ro, 0},            {0x13, "PRBS_ERR", Access::ro, 0},
    {0x14, "LOCK_DI", Access::ro, 0},          {0x15, "LOCK_NET", Access::ro, 0},
    {0x16, "PHASE", Access::ro, 0},            {0x17, "VOTE", Access::ro, 0},
    {0x18, "FD_EST", Access::ro, 0},           {0x19, "FD_STATE", Access::ro, 0},
    {0x1a, "CTLE_STATE", Access::ro, 0},       {0x1b, "CTLE_SPAN01", Access::ro, 0},
    {0x1c, "CTLE_SPAN23", Access::ro, 0},
};

void test_register_map(Bench& b) {
    b.reset();
    const unsigned patterns[] = {0x5555, 0xaaaa, 0x3333, 0xcccc, 0x0f0f, 0xf0f0, 0x00ff, 0xff00};
    auto in_map = [](unsigned a) {
        for (const RegRow& r : reg_map)
            if (r.addr == a) return true;
        return false;
    };
    // 1. patterns
    for (const RegRow& r : reg_map) {
        if (r.access != Access::rw) continue;
        std::string bad;
        for (unsigned p : patterns) {
            b.write(r.addr, p);
            unsigned v = b.read(r.addr);
            if (v != (p & r.mask)) bad += " wrote " + hex(p) + " read " + hex(v) + " (expected " + hex(p & r.mask) + ")";
        }
        check(bad.empty(), std::string("registers: ") + r.name + " (" + hex(r.addr) + ") reads back 8 patterns, mask " +
                               hex(r.mask) + ", reserved bits 0", bad);
    }
    // 2. a different value in each at once: v = 0x9e37 (i + 1) mod 2^16, i the row's index, masked
    std::vector<std::pair<const RegRow*, unsigned>> held;
    for (size_t i = 0; i < std::size(reg_map); ++i) {
        const RegRow& r = reg_map[i];
        if (r.access != Access::rw) continue;
        unsigned v = (0x9e37u * static_cast<unsigned>(i + 1)) & 0xffffu;
        // CTRL: prbs31 and any_data only (enable off: Idle, the loop held; prbs_inv off, so that the checker
        // counts no error on the zero data)
        if (r.addr == 0x00) v = 0x0028;
        b.write(r.addr, v);
        held.push_back({&r, v & r.mask});
    }
    std::string bad;
    auto rw_unchanged = [&](const std::string& after) {
        for (auto [r, v] : held) {
            unsigned got = b.read(r->addr);
            if (got != v) bad += " " + std::string(r->name) + " " + hex(got) + " (held " + hex(v) + ") after " + after;
        }
    };
    rw_unchanged("writing them all");
    check(bad.empty(), "registers: every rw register holds its own value at once (no two addresses alias)", bad);
    // 3. read-only and unused addresses
    for (int i = 0; i < 40; ++i) b.tick();  // CTRL 0 (set above): Idle, loop held; data_i is 0
    std::vector<unsigned> ro_before(32);
    for (unsigned a = 0; a < 32; ++a) ro_before[a] = b.read(a);
    for (const RegRow& r : reg_map) {
        if (r.access != Access::ro) continue;
        bad.clear();
        b.write(r.addr, 0xffff);
        unsigned v = b.read(r.addr);
        if (v != ro_before[r.addr]) bad += " reads " + hex(v) + " after the write, " + hex(ro_before[r.addr]) + " before";
        for (const RegRow& o : reg_map)
            if (o.access == Access::ro && b.read(o.addr) != ro_before[o.addr]) bad += " " + std::string(o.name) + " moved";
        rw_unchanged(std::string("0xffff to ") + r.name);
        check(bad.empty(), std::string("registers: ") + r.name + " (" + hex(r.addr) +
                               ", read-only) ignores a write of 0xffff; no other register moves", bad);
    }
    bad.clear();
    int unused = 0;
    for (unsigned a = 0; a < 32; ++a) {
        if (in_map(a)) continue;
        ++unused;
        if (b.read(a) != 0) bad += " " + hex(a) + " reads " + hex(b.read(a)) + " before;";
        b.write(a, 0xffff);
        if (b.read(a) != 0) bad += " " + hex(a) + " reads " + hex(b.read(a)) + " after 0xffff;";
        rw_unchanged("0xffff to " + hex(a));
    }
    // every address not in the table (10 with the map above; one fewer for each row added)
    check(bad.empty() && unused == 32 - static_cast<int>(std::size(reg_map)), "registers: the " + std::to_string(unused) +
                                           " unused addresses read 0 and ignore writes of 0xffff", bad);
    b.reset();
}

// ---------------------------------------------------------------------------------------------------------
// The word builder's bit order and latency (rtl/pl_word_builder.sv), on the lone builder of the harness.
// Worked from the module: with word_en_o high after edge k, the word {X(k-1), X(k-2)} stands (X(j): the
// 40 bits presented before edge j and registered on it); the next word pairs X(k+1) (later) with X(k)
// (earlier)... so the halves presented before edges k + 2 (earlier, A) and k + 3 (later, B) stand as
// {B, A} after edge k + 4, with word_en_o high in the cycle after it and low after edge k + 3 (the header:
// the later half registered on edge n stands from edge n + 1). data_i bit n of A lands at word bit n, of B at
// word bit 40 + n; edge_i likewise in the edge word, and neither in the other word. Each of the 160 words
// holds one bit set; a swapped half, a reversed half, an off-by-one or data and edge crossed each fail.
// ---------------------------------------------------------------------------------------------------------
void test_word_builder(Bench& b) {
    b.reset();
    auto feed = [&](uint64_t d, uint64_t e) {
        b.m->wb_data_i = d;
        b.m->wb_edge_i = e;
        b.tick();
    };
    for (int i = 0; i < 4 && !b.m->wb_word_en_o; ++i) feed(0, 0);
    bool synced = b.m->wb_word_en_o, timing = synced;
    std::string bad_timing;
    // one word: zeros (edge k + 1), A (k + 2), B (k + 3), zeros (k + 4); returns the words after edge k + 4
    auto word = [&](uint64_t ad, uint64_t ae, uint64_t bd, uint64_t be) {
        feed(0, 0);
        feed(ad, ae);
        feed(bd, be);
        if (b.m->wb_word_en_o) timing = false, bad_timing = "word_en_o high after the later half's edge";
        feed(0, 0);
        if (!b.m->wb_word_en_o) timing = false, bad_timing = "word_en_o low after edge n + 1";
        return std::make_pair(get80(b.m->wb_data_word_o), get80(b.m->wb_edge_word_o));
    };
    for (int kind = 0; kind < 2; ++kind) {      // 0: data_i, 1: edge_i
        for (int half = 0; half < 2; ++half) {  // 0: the earlier 40 bits, 1: the later
            std::string bad;
            for (int n = 0; n < 40; ++n) {
                const uint64_t bit = 1ull << n;
                const uint64_t a = half == 0 ? bit : 0, c = half == 1 ? bit : 0;
                auto [dw, ew] = kind == 0 ? word(a, 0, c, 0) : word(0, a, 0, c);
                const Word80& hit = kind == 0 ? dw : ew;
                const Word80& other = kind == 0 ? ew : dw;
                std::string got;
                for (int i = 0; i < 80; ++i)
                    if (hit.b[i]) got += " " + std::to_string(i);
                bool ok = got == " " + std::to_string(40 * half + n);
                for (int i = 0; i < 80; ++i) ok = ok && !other.b[i];
                if (!ok && bad.size() < 200) bad += " bit " + std::to_string(n) + " ->" + (got.empty() ? " none" : got) + ";";
            }
            check(bad.empty() && synced, std::string("word builder: ") + (kind ? "edge_i" : "data_i") + " bit n of the " +
                                             (half ? "later" : "earlier") + " 40 lands at " + (kind ? "edge" : "data") +
                                             " word bit " + (half ? "40 + n" : "n") + ", n = 0..39, and nowhere else",
                  bad);
        }
    }
    check(timing, "word builder: each word stands, with word_en_o, exactly one edge after its later half is registered",
          bad_timing);
}

// ---------------------------------------------------------------------------------------------------------
// The loop's word-to-code latency through the whole logic (periodlock_logic.sv's header): with clk_i edge n
// registering a word's later 40 bits, rot_o answers the word on edge n + 7 (1 word builder, 2 and 3 the phase
// detector's counts and sums, 4 the vote, 5 the loop, 6 the decoders' targets, 7 rot_o), not on n + 6 or
// n + 8: a stage added or removed anywhere on the path moves it. GAIN 0x000c (kp_shift 12, first order): one
// vote moves the code by one; the words around the voting word have no transitions (data 0), so no other vote
// comes. The voting word is aligned on the top's word_en_o as in test_word_builder: after an edge k with
// word_en_o high, its halves go in before edges k + 2 and k + 3 = n.
//   early word: d[i] = (i + 1) mod 2 (d0 = 1, d79 = 0), e = d: pairs 1..79 have t = e[i-1] = d[i-1] = a, and
//     pair 0 has a = 0 (the zero word before), b = d0 = 1, t = 0 = a: 80 early, up; code 0 -> 1 (inside an
//     octant on all four rotators: 0 -> 1, 8 -> 9, 16 -> 17, 24 -> 25, one-cycle steps);
//   late word: the same d, e[i] = d[i + 1] (i < 79), e79 = 0: pairs 1..79 late, pair 0 early: down; 1 -> 0;
//   the zero word after either: pair 0 has a = d79 = 0 = b: no vote.
// ---------------------------------------------------------------------------------------------------------
void test_latency(Bench& b) {
    b.reset();
    b.write(0x01, 0x000c);
    Word80 zero;
    for (int i = 0; i < 30; ++i) top_word(b, zero, zero);  // Wait (16 words), then Train: the loop runs
    unsigned st = b.read(0x10);
    Word80 d, e_early, e_late;
    for (int i = 0; i < 80; ++i) d.b[i] = (i + 1) & 1;
    e_early = d;
    for (int i = 0; i < 79; ++i) e_late.b[i] = d.b[i + 1];
    for (int dir : {+1, -1}) {
        const Word80& e = dir > 0 ? e_early : e_late;
        auto put = [&](uint64_t dd, uint64_t ee) {
            b.m->data_i = dd;
            b.m->edge_i = ee;
            b.tick();
        };
        for (int i = 0; i < 4 && !b.m->word_en_o; ++i) put(0, 0);
        const bool synced = b.m->word_en_o;
        const int code0 = b.m->code_o;
        put(0, 0);                                     // edge k + 1
        put(half40(d, 0), half40(e, 0));               // edge k + 2: the earlier 40
        put(half40(d, 1), half40(e, 1));               // edge n = k + 3: the later 40
        const uint64_t rot_n = b.m->rot_o;
        int first = -1;
        for (int j = 1; j <= 20; ++j) {
            put(0, 0);
            if (first < 0 && b.m->rot_o != rot_n) first = j;
        }
        const int want_code = (code0 + dir + 64) % 64;
        check(synced && first == 7 && b.m->code_o == want_code && ((st >> 5) & 3) == 1,
              std::string("latency: rot_o answers ") + (dir > 0 ? "an early" : "a late") +
                  " word exactly 7 clk_i edges after its later 40 bits are registered",
              "first change of rot_o on edge n + " + std::to_string(first) + ", code " + std::to_string(code0) + " -> " +
                  std::to_string(b.m->code_o) + " (expected " + std::to_string(want_code) + "), sequencer state " +
                  std::to_string((st >> 5) & 3) + " (Train 1)");
    }
    b.reset();
}

// ---------------------------------------------------------------------------------------------------------
// The frequency detector (pl_freq_detector), alone on its ports, against hand-worked windows. A word is two
// cycles, as the loop gives them: the update strobe upd_i with the new code in the first (vote_next_i high:
// the next vote is due), neither in the second (vote_next_i low). The detector counts the code's steps S
// over W = 2^w words and presets F = S << (12 - w), limited to +-4095; the preset (preset_o with
// preset_value_o) comes in a cycle with vote_next_i low, three cycles after the window's last word (S
// registered, F registered, then the next cycle before no vote); busy_o falls the cycle after the last
// preset (the hand-off).
// ---------------------------------------------------------------------------------------------------------
struct FdSeen {
    int presets = 0;
    int last_value = 0;
    bool preset_with_vote_next = false;   // a preset in a cycle with vote_next_i high (must not happen)
    long last_preset_cycle = -1;
};

void fd_cycle(Bench& b, FdSeen& s) {
    b.m->clk_i = 0;
    b.m->eval();
    if (b.m->fd_preset_o) {
        ++s.presets;
        s.last_value = static_cast<int16_t>(b.m->fd_preset_value_o);
        s.last_preset_cycle = b.cycles;
        if (b.m->fd_vote_next_i) s.preset_with_vote_next = true;
    }
    b.tick();
}

// one word: the code moves by step (-1, 0, +1, modulo 64) in its update cycle; run as given; err: the PRBS
// checker's error word in the word's second cycle
void fd_word(Bench& b, FdSeen& s, int step, bool run = true, bool err = false) {
    b.m->fd_code_i = static_cast<uint8_t>((b.m->fd_code_i + step + 64) % 64);
    b.m->fd_run_i = run;
    b.m->fd_upd_i = 1;
    b.m->fd_vote_next_i = 1;
    fd_cycle(b, s);
    b.m->fd_upd_i = 0;
    b.m->fd_vote_next_i = 0;
    b.m->fd_err_word_i = err;
    fd_cycle(b, s);
    b.m->fd_err_word_i = 0;
}

// armed for two cycles; an update strobe without a step in the first (the detector takes the code as it is)
void fd_arm(Bench& b, FdSeen& s) {
    b.m->fd_arm_i = 1;
    b.m->fd_upd_i = 1;
    fd_cycle(b, s);
    b.m->fd_upd_i = 0;
    fd_cycle(b, s);
    b.m->fd_arm_i = 0;
}

void test_freq_detector(Bench& b) {
    b.reset();
    FdSeen s;
    // A. Off (en_i 0, the reset value of FREQ_DET[0]): armed and fed 40 words of up steps, it stays idle
    fd_arm(b, s);
    for (int i = 0; i < 40; ++i) fd_word(b, s, +1);
    check(s.presets == 0 && !b.m->fd_busy_o && !b.m->fd_done_o, "freq detector: off: no preset, not busy, not done",
          std::to_string(s.presets) + " presets");

    // B. On, w = 4 (16 words), 2 windows. Window 1: 12 up steps then 4 words without a step: S = 12,
    //    F = 12 x 2^(12-4) = 3072. Window 2: 5 ups, 3 downs, 8 none: S = 2, F = 512; then the hand-off.
    b.m->fd_en_i = 1;
    b.m->fd_n_win_i = 2;
    fd_arm(b, s);
    check(b.m->fd_busy_o && !b.m->fd_done_o, "freq detector: armed: busy");
    s = FdSeen{};
    for (int i = 0; i < 16; ++i) fd_word(b, s, i < 12 ? +1 : 0);
    check(s.presets == 0, "freq detector: no preset within the first window", std::to_string(s.presets));
    const long end1 = b.cycles;   // the window's last word ended 2 cycles ago (its update cycle at end1 - 2)
    fd_word(b, s, 0);             // window 2, word 1: the preset comes in its second cycle
    fd_word(b, s, 0);
    check(s.presets == 1 && s.last_value == 3072 && s.last_preset_cycle == end1 + 1 && !s.preset_with_vote_next,
          "freq detector: window 1, S 12 of 16 words: one preset of 3072, 3 cycles after the last word, before no vote",
          std::to_string(s.presets) + " presets, last " + std::to_string(s.last_value) + " at cycle +" +
              std::to_string(s.last_preset_cycle - end1 + 2));
    check(b.m->fd_busy_o && static_cast<int16_t>(b.m->fd_est_o) == 3072, "freq detector: still busy after the first of 2 windows; est_o 3072");
    // window 2: its first 2 words (above) had no step; then 5 ups, 3 downs, 6 more without a step
    for (int i = 0; i < 14; ++i) fd_word(b, s, i < 5 ? +1 : (i < 8 ? -1 : 0));
    b.m->fd_vote_next_i = 1;   // the next word's first cycle: no preset in it (vote_next_i high)
    fd_cycle(b, s);
    b.m->fd_vote_next_i = 0;
    const int presets_before = s.presets;
    fd_cycle(b, s);            // the preset's cycle; the detector hands off at its end
    const bool busy_after_preset = b.m->fd_busy_o;
    b.m->fd_vote_next_i = 1;
    fd_cycle(b, s);
    b.m->fd_vote_next_i = 0;
    check(presets_before == 1 && s.presets == 2 && s.last_value == 512 && !s.preset_with_vote_next,
          "freq detector: window 2, S 5 - 3 = 2: preset 512", std::to_string(s.presets) + " presets, last " + std::to_string(s.last_value));
    check(busy_after_preset && !b.m->fd_busy_o && b.m->fd_done_o,
          "freq detector: hand-off: busy one cycle after the last preset (the lock detector takes I's start), then done");
    s = FdSeen{};
    for (int i = 0; i < 40; ++i) fd_word(b, s, +1);
    check(s.presets == 0 && b.m->fd_done_o, "freq detector: after the hand-off no further preset (40 words)", std::to_string(s.presets));

    // C. The limit, both signs, and the code's wrap: 16 up steps from code 60 (through 63 -> 0): S 16,
    //    F 4096 -> 4095; 16 downs from there (through 0 -> 63): S -16, F -4096 -> -4095. One window each.
    b.m->fd_n_win_i = 1;
    b.m->fd_code_i = 60;
    fd_arm(b, s);
    s = FdSeen{};
    for (int i = 0; i < 16; ++i) fd_word(b, s, +1);
    for (int i = 0; i < 2; ++i) fd_word(b, s, 0);
    check(s.presets == 1 && s.last_value == 4095, "freq detector: 16 ups in 16 words (through the code's wrap): 4096 limited to 4095",
          std::to_string(s.last_value));
    fd_arm(b, s);
    s = FdSeen{};
    for (int i = 0; i < 16; ++i) fd_word(b, s, -1);
    for (int i = 0; i < 2; ++i) fd_word(b, s, 0);
    check(s.presets == 1 && s.last_value == -4095, "freq detector: 16 downs (through 0 -> 63): -4096 limited to -4095",
          std::to_string(s.last_value));

    // D. Words of a frozen or forced loop (run_i 0) are not counted: 8 ups counted, 8 ups not, 8 without a
    //    step counted: the window closes at its 16th counted word with S 8, F 2048
    fd_arm(b, s);
    s = FdSeen{};
    for (int i = 0; i < 8; ++i) fd_word(b, s, +1);
    for (int i = 0; i < 8; ++i) fd_word(b, s, +1, false);
    for (int i = 0; i < 8; ++i) fd_word(b, s, 0);
    const int presets_at_16 = s.presets;
    for (int i = 0; i < 2; ++i) fd_word(b, s, 0);
    check(presets_at_16 == 0 && s.presets == 1 && s.last_value == 2048,
          "freq detector: run_i 0 words not counted: S 8 over 16 counted words of 24, F 2048", std::to_string(s.last_value));

    // E. win_shift clamps: 2 is taken as 4 (16 words: 4 ups in 16 words, F 4 x 256 = 1024; as 4 words it would
    //    be 4095 after the 4th); 12 as 9 (512 words: 100 ups, F 100 x 8 = 800, none before the 512th word)
    b.m->fd_win_shift_i = 2;
    fd_arm(b, s);
    s = FdSeen{};
    for (int i = 0; i < 16; ++i) fd_word(b, s, i < 4 ? +1 : 0);
    for (int i = 0; i < 2; ++i) fd_word(b, s, 0);
    check(s.presets == 1 && s.last_value == 1024, "freq detector: win_shift 2 taken as 4 (16 words): F 1024",
          std::to_string(s.presets) + " presets, last " + std::to_string(s.last_value));
    b.m->fd_win_shift_i = 12;
    fd_arm(b, s);
    s = FdSeen{};
    for (int i = 0; i < 512; ++i) fd_word(b, s, i < 100 ? +1 : 0);
    const int presets_at_512 = s.presets;
    for (int i = 0; i < 2; ++i) fd_word(b, s, 0);
    check(presets_at_512 == 0 && s.presets == 1 && s.last_value == 800,
          "freq detector: win_shift 12 taken as 9 (512 words): 100 ups, F 800", std::to_string(s.presets) + " presets, last " + std::to_string(s.last_value));

    // F. win_shift lowered in mid-window (6: 64 words, to 4 after 20 words, 10 of them ups): the window
    //    closes at the next word (its count passed 15) instead of running its 10-bit counter round: S 10,
    //    F 10 x 256 = 2560
    b.m->fd_win_shift_i = 6;
    fd_arm(b, s);
    s = FdSeen{};
    for (int i = 0; i < 20; ++i) fd_word(b, s, i < 10 ? +1 : 0);
    b.m->fd_win_shift_i = 4;
    for (int i = 0; i < 3; ++i) fd_word(b, s, 0);
    check(s.presets == 1 && s.last_value == 2560, "freq detector: win_shift lowered 6 -> 4 in mid-window: closes at once, F 2560",
          std::to_string(s.presets) + " presets, last " + std::to_string(s.last_value));

    // G. n_win 0 taken as 1: one window, then done; armed again from done: busy; en_i 0 in mid-window:
    //    idle at once, and the window pending is dropped
    b.m->fd_n_win_i = 0;
    fd_arm(b, s);
    s = FdSeen{};
    for (int i = 0; i < 16; ++i) fd_word(b, s, 0);
    for (int i = 0; i < 3; ++i) fd_word(b, s, 0);
    check(s.presets == 1 && s.last_value == 0 && b.m->fd_done_o && !b.m->fd_busy_o, "freq detector: n_win 0 taken as 1: one preset (0), then done");
    fd_arm(b, s);
    check(b.m->fd_busy_o && !b.m->fd_done_o, "freq detector: armed again after a hand-off: busy");
    b.m->fd_n_win_i = 2;
    s = FdSeen{};
    for (int i = 0; i < 16; ++i) fd_word(b, s, +1);   // the window closes at its last word's edge
    b.m->fd_en_i = 0;
    for (int i = 0; i < 4; ++i) fd_word(b, s, 0);
    check(s.presets == 0 && !b.m->fd_busy_o && !b.m->fd_done_o, "freq detector: en_i 0 at a window's end: no preset, idle",
          std::to_string(s.presets) + " presets");
    b.m->fd_win_shift_i = 4;
    b.m->fd_n_win_i = 1;

    // H. check_i (FREQ_DET[1]): a window with a PRBS error word in its second half (words 8..15 of 16) does
    //    not count, and the next window starts from a preset of +3072, then -3072, then 0 (in turn); an error in
    //    the first half (a pull-in's slips) does not count against the window. 1 window to the hand-off.
    //    Window 1: 16 ups, an error in word 12: preset +3072, still busy. Window 2: 16 ups, an error in word
    //    10: preset -3072. Window 3: 16 ups, an error in word 15: preset 0. Window 4: 4 ups, an error
    //    in word 3: counts, preset F = 1024, then the hand-off.
    //    Without check_i the same window 1 counts (preset 4095) and hands off.
    b.m->fd_en_i = 1;
    b.m->fd_check_i = 1;
    fd_arm(b, s);
    s = FdSeen{};
    for (int i = 0; i < 16; ++i) fd_word(b, s, +1, true, i == 11);
    for (int i = 0; i < 2; ++i) fd_word(b, s, 0);
    const int p1 = s.presets, v1 = s.last_value;
    const bool busy1 = b.m->fd_busy_o;
    for (int i = 0; i < 14; ++i) fd_word(b, s, +1, true, i == 7);
    for (int i = 0; i < 2; ++i) fd_word(b, s, 0);
    const int p2 = s.presets, v2 = s.last_value;
    const bool busy2 = b.m->fd_busy_o;
    for (int i = 0; i < 14; ++i) fd_word(b, s, +1, true, i == 12);
    for (int i = 0; i < 2; ++i) fd_word(b, s, 0);
    const int p3 = s.presets, v3 = s.last_value;
    for (int i = 0; i < 14; ++i) fd_word(b, s, i < 4 ? +1 : 0, true, i == 0);
    for (int i = 0; i < 3; ++i) fd_word(b, s, 0);
    check(p1 == 1 && v1 == 3072 && busy1, "freq detector: check: an error word in the second half: preset +3072, the window not counted",
          std::to_string(p1) + " presets, last " + std::to_string(v1));
    check(p2 == 2 && v2 == -3072 && busy2, "freq detector: check: a second such window: preset -3072", std::to_string(v2));
    check(p3 == 3 && v3 == 0, "freq detector: check: a third such window: preset 0", std::to_string(v3));
    check(s.presets == 4 && s.last_value == 1024 && b.m->fd_done_o && !b.m->fd_busy_o,
          "freq detector: check: an error word in the first half only: the window counts, preset 1024, hand-off",
          std::to_string(s.presets) + " presets, last " + std::to_string(s.last_value));
    b.m->fd_check_i = 0;
    fd_arm(b, s);
    s = FdSeen{};
    for (int i = 0; i < 16; ++i) fd_word(b, s, +1, true, i == 11);
    for (int i = 0; i < 3; ++i) fd_word(b, s, 0);
    check(s.presets == 1 && s.last_value == 4095 && b.m->fd_done_o, "freq detector: without check the same errored window counts: 4095, hand-off",
          std::to_string(s.last_value));
    b.m->fd_en_i = 0;
}

// ---------------------------------------------------------------------------------------------------------
// The loop filter's preset input (from the frequency detector): I takes the preset value; the code and P
// move on their own. Default gains (Kp 2048, Ki 8).
//   2 ups from reset: S 2048 -> P 2048, I 8; S 2048 + 8 + 2048 = 4104 -> code 1, P 8, I 16.
//   preset 1573 in a cycle without a vote: I 1573, code 1, P 8.
//   up: S = 8 + 1573 + 2048 = 3629 -> code 1, P 3629, I 1581.
//   up with a preset of -500 in its vote cycle: S = 3629 + 1581 + 2048 = 7258 -> code 2, P 3162, and I -500
//   (the preset replaces the vote's 1581 + 8).
//   clear and a preset of 1000 together: I 0, P 0 (clear wins), code 2.
// ---------------------------------------------------------------------------------------------------------
void test_loop_preset(Bench& b) {
    b.reset();
    lf_vote(b, +1);
    lf_vote(b, +1);
    expect_lf(b, "preset: 2 ups: code 1, I 16, P 8", 1, 16, 8, 0);
    b.m->lf_preset_i = 1;
    b.m->lf_preset_value_i = 1573;
    b.tick();
    b.m->lf_preset_i = 0;
    expect_lf(b, "preset 1573 between votes: I 1573, code and P kept", 1, 1573, 8, 0);
    lf_vote(b, +1);
    expect_lf(b, "preset, then 1 up: code 1, I 1581, P 3629", 1, 1581, 3629, 0);
    b.m->lf_next_i = 1;
    b.tick();
    b.m->lf_next_i = 0;
    b.m->lf_up_i = 1;
    b.m->lf_valid_i = 1;
    b.m->lf_preset_i = 1;
    b.m->lf_preset_value_i = static_cast<uint16_t>(-500);
    b.tick();
    b.m->lf_valid_i = 0;
    b.m->lf_up_i = 0;
    b.m->lf_preset_i = 0;
    b.tick();
    expect_lf(b, "a preset of -500 in an up vote's cycle: code 2, P 3162, I -500", 2, -500, 3162, 0);
    b.m->lf_clear_i = 1;
    b.m->lf_preset_i = 1;
    b.m->lf_preset_value_i = 1000;
    b.tick();
    b.m->lf_clear_i = 0;
    b.m->lf_preset_i = 0;
    b.tick();
    expect_lf(b, "clear and a preset of 1000 together: clear wins, I 0, P 0", 2, 0, 0, 0);
}

// ---------------------------------------------------------------------------------------------------------
// The frequency detector in the whole logic (FREQ_DET, FD_EST, FD_STATE; rtl/periodlock_logic.sv).
// 1. Off: FREQ_DET written with every field set but enable (0xfff0) gives the same rotator lines, integrator
//    and lock state on every cycle as the reset registers (the same stimulus: 20 words of transitions with
//    early edges, 40 more, then 10 late; an ignored write to the unused address 0x1e keeps the two runs'
//    cycles aligned).
// 2. On (FREQ_DET 0xa241: Kp 2^10 while acquiring, 16-word windows, 2 of them): the same early words. While
//    it acquires, FD_STATE reads 1 and the lock detector is held in state 0; at each window's end INTEG takes
//    FD_EST (read a word after FD_EST moves: within two votes of Ki, 16 LSB); the code moves at the detector's Kp, 1024 LSB a vote (about a quarter code a word, against half a
//    code at GAIN's 2048); after the 2nd window FD_STATE reads 2 (handed off) and the loop runs on GAIN's Kp.
//    Worked: window 1 starts at the first word of Train; its 16 up votes add 16 x 1024 + 8 (0 + ... + 15) =
//    17,344 LSB to the phase (I rises 8 a vote from about 0): 4 code steps, F = 4 x 256 = 1024 (a vote that
//    the pipeline holds across the window's edge can move one step: 3 to 5 steps, F 768 to 1280). Window 2
//    from I = F: 16 x (1024 + 1024) + 960 = 33,728 LSB, 8 steps (7 to 9: F 1792 to 2304).
// ---------------------------------------------------------------------------------------------------------
void test_top_fd(Bench& b) {
    Word80 alt, early, late;
    for (int n = 0; n < 80; ++n) alt.b[n] = n & 1;
    for (int n = 0; n < 80; ++n) early.b[n] = alt.b[n];
    for (int n = 0; n < 80; ++n) late.b[n] = alt.b[(n + 1) % 80];
    auto run = [&](unsigned addr, unsigned value) {
        std::vector<uint64_t> trace;
        b.reset();
        b.write(addr, value);
        for (int i = 0; i < 70; ++i) {
            top_word(b, alt, i < 60 ? early : late);
            trace.push_back(b.m->rot_o);
            trace.push_back(static_cast<uint64_t>(static_cast<uint16_t>(b.integ())) | (static_cast<uint64_t>(b.m->lock_state_o) << 16));
        }
        return trace;
    };
    const std::vector<uint64_t> plain = run(0x1e, 0x0000), off = run(0x0a, 0xfff0);
    check(plain == off && b.read(0x19) == 0, "top fd: FREQ_DET 0xfff0 (off, every other field set): lines, integrator and lock state as with the reset registers, 70 words");

    b.reset();
    b.write(0x0a, 0xa241);
    check(b.read(0x0a) == 0xa241, "top fd: FREQ_DET 0xa241 written and read back", hex(b.read(0x0a)));
    bool busy_locked0 = true, integ_follows = true;
    int presets = 0, est1 = 0, est2 = 0, steps_acq = 0, words_acq = 0, handoff_word = -1;
    int last_est = 0, prev_code = b.m->code_o;
    bool check_next = false;
    for (int i = 0; i < 60; ++i) {
        top_word(b, alt, early);
        const unsigned st = b.read(0x19);
        const int est = static_cast<int16_t>(b.read(0x18));
        if (st & 1) {
            busy_locked0 = busy_locked0 && b.m->lock_state_o == 0;
            if (i >= 20) { steps_acq += (b.m->code_o - prev_code + 64) % 64; ++words_acq; }
        }
        if (check_next) {   // the word after FD_EST moved: the preset is in I, plus at most two votes of Ki
            integ_follows = integ_follows && std::abs(b.integ() - last_est) <= 16;
            check_next = false;
        }
        if (est != last_est) {
            ++presets;
            (presets == 1 ? est1 : est2) = est;
            last_est = est;
            check_next = true;   // F is registered a cycle or two before the preset's cycle (before no vote)
        }
        if (handoff_word < 0 && st == 2) handoff_word = i;
        prev_code = b.m->code_o;
    }
    check(busy_locked0, "top fd: while the detector acquires the lock detector stays in state 0");
    check(presets == 2 && est1 >= 768 && est1 <= 1280 && est2 >= 1792 && est2 <= 2304 && integ_follows,
          "top fd: two presets, FD_EST 768..1280 then 1792..2304, INTEG takes each",
          std::to_string(presets) + " presets, FD_EST " + std::to_string(est1) + ", " + std::to_string(est2));
    check(handoff_word > 0 && b.read(0x19) == 2, "top fd: FD_STATE 2 (handed off) after the second window",
          "word " + std::to_string(handoff_word) + ", FD_STATE " + hex(b.read(0x19)));
    check(words_acq > 0 && steps_acq * 4096 < words_acq * 2048, "top fd: while acquiring the code moves at the detector's Kp (under half a code a word)",
          std::to_string(steps_acq) + " steps in " + std::to_string(words_acq) + " words");
    b.write(0x0a, 0xb162);
}

// ---------------------------------------------------------------------------------------------------------
// Track on the ideal-sampler loop: the freeze of the eye scan, a loss of lock and its flag, and jitter
// that the loop tracks. A hook writes registers at stated cycles after the lock (cycles, 2 a word).
// ---------------------------------------------------------------------------------------------------------
void hook_write(Bench& b, unsigned addr, unsigned data) {
    b.m->reg_we_i = 1;
    b.m->reg_addr_i = addr;
    b.m->reg_wdata_i = data;
}

void test_track_loop(Bench& b) {
    // The eye scan's freeze (this cut's finding e), at 0 ppm: locked; 400 cycles later CTRL freeze, then
    // CODE_OFFSET 8 (the data samplers half a unit interval off, on the data's edges: errors), 2,000 cycles
    // (1,000 words, more than 4 windows of 128) so, then CODE_OFFSET 0, unfrozen at 2,600, the checker cleared
    // at 3,000 and read at the end (5,200, 1,100 words later). The frozen detector must not judge: no drop of
    // locked_o, no lost-lock flag, no error after the unfreeze. Before, the error windows dropped lock during
    // the freeze, and the unfrozen sequencer went from Track to Train with the lost flag set.
    {
        LoopCase lc;
        lc.tx_phase_ps = 37;
        lc.words_after = 2500;
        unsigned err_frozen = 0, status = 0;
        lc.hook = [&](Bench& bb, long since) {
            if (since == 400) hook_write(bb, 0x00, 0x0003);
            if (since == 402) hook_write(bb, 0x08, 0x0008);
            if (since == 2401) err_frozen = bb.m->prbs_err_o;
            if (since == 2402) hook_write(bb, 0x08, 0x0000);
            if (since == 2600) hook_write(bb, 0x00, 0x0001);
            if (since == 3000) hook_write(bb, 0x00, 0x0101);
            if (since == 5000) status = bb.read(0x10);
        };
        LoopResult r = ideal_loop(b, lc);
        check(r.locked && r.drops == 0 && err_frozen > 0 && !(status & 0x10) && r.errors_after == 0,
              "track: frozen with the data samplers off by 8 codes for 1,000 words: lock held, no lost flag, no error after",
              describe(r) + ", errors while frozen " + std::to_string(err_frozen) + ", drops " + std::to_string(r.drops) +
                  ", STATUS " + hex(status));
    }
    // Track to Train and the lost flag, at +300 ppm: 400 cycles after lock CTRL prbs_inv (the checker
    // expects the inverted stream: every word has errors); 4 windows of 128 words later (the n_exit 4 of
    // LOCK_WIN, 1,024 cycles and the pipeline; read at 1,800): not locked, Train (1), the lost flag set, and
    // the integrator kept (within 15 % of 1573, as after lock: not cleared). Then CTRL 0x0001: lock again
    // from Train (2 windows to lock from settled; read at 3,400: Track, 2), and STATUS[4] written 1 clears
    // the flag.
    {
        LoopCase lc;
        lc.ppm = 300;
        lc.tx_phase_ps = 37;
        lc.words_after = 1800;
        unsigned st_lost = 0, st_relock = 0, st_clr = 0;
        int i_lost = 0;
        lc.hook = [&](Bench& bb, long since) {
            if (since == 400) hook_write(bb, 0x00, 0x0011);
            if (since == 1800) {
                st_lost = bb.read(0x10);
                i_lost = bb.integ();
            }
            if (since == 1801) hook_write(bb, 0x00, 0x0001);
            if (since == 3400) st_relock = bb.read(0x10);
            if (since == 3401) hook_write(bb, 0x10, 0x0010);
            if (since == 3404) st_clr = bb.read(0x10);
        };
        LoopResult r = ideal_loop(b, lc);
        const bool lost_ok = !(st_lost & 4) && ((st_lost >> 5) & 3) == 1 && (st_lost & 0x10) &&
                             std::fabs(i_lost - 1573) <= 0.15 * 1573;
        const bool relock_ok = (st_relock & 4) && ((st_relock >> 5) & 3) == 2 && !(st_clr & 0x10);
        check(r.locked && lost_ok && relock_ok,
              "track: error words in 4 windows: Track -> Train, lost flag, integrator kept; locks again; flag cleared",
              "STATUS " + hex(st_lost) + " (I " + std::to_string(i_lost) + "), " + hex(st_relock) + ", " + hex(st_clr));
    }
    // Jitter that the loop tracks: 3.0 UIpp at 400 kHz from 100 words after lock, +300 ppm, 4,000 words
    // (12.8 jitter periods, 320,000 bits): lock held (no drop of locked_o) and no error. Before this cut the
    // net vote of a window passed 2 vthr under such jitter, lock dropped, and the Train time-out cleared the
    // loop 2,560 words later. The ideal sampler has no channel: this checks the lock's hold, not the
    // specification's row (the model's).
    {
        LoopCase lc;
        lc.ppm = 300;
        lc.tx_phase_ps = 37;
        lc.sj_uipp = 3.0;
        lc.sj_hz = 4e5;
        lc.words_after = 4000;
        lc.max_words = 6000;
        LoopResult r = ideal_loop(b, lc);
        check(r.locked && r.drops == 0 && r.errors_after == 0 && r.words_after >= 4000,
              "track: +300 ppm, 3.0 UIpp at 400 kHz: lock held and no error in 4,000 words",
              describe(r) + ", drops " + std::to_string(r.drops));
    }
}


// ---------------------------------------------------------------------------------------------------------
// The CTLE's adaptation (rtl/pl_ctle_adapt.sv) on the ideal-sampler loop. A synthetic error pattern stands for
// each setting's eye: with the setting s on ctle_o and the data rotators' offset o from the edge rotators
// (codes, o = (phase of rotator 0 - phase of rotator 1 + 50 ps) / 6.25 ps, from the lines), every cycle's
// 40 data bits get one flipped bit (an error word every word) unless lo(s) <= o <= hi(s). The ideal sampler's
// own eye is wider than every window used (the case "no pattern" below measures it), so the windows set the
// spans. Worked by hand from the header's search: span(s) = min(hi, m) + min(-lo, m) + 1 when lo <= 0 <= hi,
// else 0; the widest wins, on a tie the one nearer the manual setting, of two as near the lower; with every
// span 0 the manual setting stays.
// ---------------------------------------------------------------------------------------------------------
struct AdaptRun {
    LoopResult r;
    long rise = -1, fall = -1;   // cycles since lock at which CTLE_STATE[2] (busy) rose and fell
    int rises = 0;
    unsigned state = 0, span01 = 0, span23 = 0, lines = 0, status = 0;
    long err_after = -1;          // PRBS_ERR 1,000 words after a clear 200 words after the search ended
    bool thermo = true;           // ctle_o a thermometer code on every cycle
    bool lines_follow = true;     // while busy, ctle_o the setting of CTLE_STATE[1:0]
};

struct AdaptCase {
    unsigned ctle = 0x4547;      // setting 3 (manual), adapt_en, a 5, d 4... (set per case)
    std::array<int, 4> lo{{-4, -4, -4, -4}}, hi{{4, 4, 4, 4}};
    bool pattern = true;
    unsigned pthr = 0;           // LOCK_PERR, when not 0
    double ppm = 0;
    long words = 4000;           // words counted after the ideal loop's own clear (200 cycles after lock)
    std::function<void(Bench&, long, AdaptRun&)> extra;   // more writes in the hook, from the lock on
};

AdaptRun run_adapt(Bench& b, const AdaptCase& ac) {
    AdaptRun a;
    LoopCase lc;
    lc.ppm = ac.ppm;
    lc.tx_phase_ps = 37;
    lc.words_after = ac.words;
    lc.max_words = ac.words + 4000;
    lc.writes = {{0x0b, ac.ctle}};
    if (ac.pthr) lc.writes.push_back({0x09, ac.pthr});
    if (ac.pattern)
        lc.corrupt = [ac](int s, int o, uint64_t d) { return (o < ac.lo[s] || o > ac.hi[s]) ? d ^ 1ull : d; };
    long clr = -1;
    bool was = false, was_busy2 = false;
    unsigned prev_setting = 0;
    const unsigned thermo_of[4] = {0, 1, 3, 7};
    lc.hook = [&](Bench& bb, long since) {
        const unsigned st = bb.read(0x1a);
        const unsigned l = bb.m->ctle_o;
        if (l != 0 && l != 1 && l != 3 && l != 7) a.thermo = false;
        const bool busy = (st >> 2) & 1;
        if (busy && a.rise < 0) a.rise = since;
        if (busy && !was) ++a.rises;
        if (!busy && was) a.fall = since;
        was = busy;
        if (busy && was_busy2 && l != thermo_of[prev_setting]) a.lines_follow = false;   // the lines one edge later
        was_busy2 = busy;
        prev_setting = st & 3;
        if (ac.extra) ac.extra(bb, since, a);
        if (a.fall >= 0 && clr < 0 && since == a.fall + 400) {
            hook_write(bb, 0x00, 0x0101);
            clr = since;
        }
        if (clr >= 0 && since == clr + 2000) a.err_after = bb.m->prbs_err_o;
    };
    a.r = ideal_loop(b, lc);
    a.state = b.read(0x1a);
    a.span01 = b.read(0x1b);
    a.span23 = b.read(0x1c);
    a.lines = b.m->ctle_o;
    a.status = b.read(0x10);
    return a;
}

int expect_span(int lo, int hi, int m) {
    if (lo > 0 || hi < 0) return 0;
    return std::min(hi, m) + std::min(-lo, m) + 1;
}

std::string spans_text(const AdaptRun& a) {
    char t[200];
    std::snprintf(t, sizeof t, "spans %u %u %u %u, CTLE_STATE %s (setting %u, busy %u, done %u, span %u), lines %u, busy %ld..%ld (%d rises)",
                  a.span01 & 31, (a.span01 >> 8) & 31, a.span23 & 31, (a.span23 >> 8) & 31, hex(a.state).c_str(), a.state & 3,
                  (a.state >> 2) & 1, (a.state >> 3) & 1, (a.state >> 8) & 31, a.lines, a.rise, a.fall, a.rises);
    return t;
}

void test_ctle_adapt(Bench& b) {
    const unsigned thermo_of[4] = {0, 1, 3, 7};
    auto span_at = [](const AdaptRun& a, int s) { return static_cast<int>(((s < 2 ? a.span01 : a.span23) >> (8 * (s & 1))) & 31); };
    // the ideal sampler's own eye under the tracking loop, no pattern, m 12 (a 5, d 6): each span must be at
    // least the 7 codes of the widest window used below (the loop's dither narrows the ideal eye's 15 codes)
    {
        AdaptCase ac;
        ac.ctle = 0xc656;   // m 12, d 6, a 5, adapt_en, manual 2
        ac.pattern = false;
        ac.words = 9000;
        AdaptRun a = run_adapt(b, ac);
        int mn = 99;
        for (int s = 0; s < 4; ++s) mn = std::min(mn, span_at(a, s));
        check(a.r.locked && ((a.state >> 3) & 1) && mn >= 7 && a.r.drops == 0,
              "adapt: no pattern: the ideal sampler's eye under the tracking loop spans at least 7 codes at every setting", spans_text(a));
    }
    // the hand-worked cases: a 5 (32 words), d 4 (16 words); m and the manual setting as stated
    struct Hand {
        const char* name;
        unsigned m, manual;
        std::array<int, 4> lo, hi;
        double ppm;
        int best;                 // worked by hand
        std::array<int, 4> span;  // worked by hand
        bool clean_after;         // the best setting's window holds offset 0
        unsigned pthr;            // LOCK_PERR (0: reset)
    };
    const Hand cases[] = {
        {"best first", 12, 2, {{-3, -1, -2, -2}}, {{3, 2, 2, 1}}, 0, 0, {{7, 4, 5, 4}}, true},
        {"best last", 12, 2, {{-2, -2, -1, -3}}, {{1, 2, 2, 3}}, 0, 3, {{4, 5, 4, 7}}, true},
        {"a tie of settings 1 and 2 with the manual setting 3 takes 2, the nearer", 12, 3, {{-1, -2, -3, -2}}, {{1, 3, 2, 2}}, 0, 2, {{3, 6, 6, 5}}, true},
        {"a tie of settings 1 and 2 with the manual setting 0 keeps 1, the nearer", 12, 0, {{-1, -2, -3, -2}}, {{1, 3, 2, 2}}, 0, 1, {{3, 6, 6, 5}}, true},
        {"a tie of settings 1 and 3, each one from the manual setting 2, keeps 1, the lower", 12, 2, {{-2, -3, -2, -2}}, {{1, 2, 2, 3}}, 0, 1, {{4, 6, 5, 6}}, true},
        {"offset 0 with errors at settings 0 and 2", 12, 1, {{1, -2, -3, -2}}, {{3, 1, -1, 2}}, 0, 3, {{0, 4, 0, 5}}, true},
        {"every setting failing (locked with errors: LOCK_PERR 0xff) keeps the manual setting 1", 12, 1, {{1, -3, 2, -2}}, {{3, -1, 3, -1}}, 0, 1, {{0, 0, 0, 0}}, false, 0xff},
        {"m 2 clamps the spans; a tie of 0 and 3 with the manual setting 2 takes 3, the nearer", 2, 2, {{-3, -3, -1, -3}}, {{3, 1, 3, 3}}, 0, 3, {{5, 4, 4, 5}}, true},
        {"best first at +300 ppm", 12, 2, {{-3, -1, -2, -2}}, {{3, 2, 2, 1}}, 300, 0, {{7, 4, 5, 4}}, true},
        {"best last at -300 ppm", 12, 2, {{-2, -2, -1, -3}}, {{1, 2, 2, 3}}, -300, 3, {{4, 5, 4, 7}}, true},
    };
    for (const Hand& h : cases) {
        AdaptCase ac;
        ac.ctle = (h.m << 12) | 0x0450 | 0x4 | h.manual;
        ac.lo = h.lo;
        ac.hi = h.hi;
        ac.ppm = h.ppm;
        ac.pthr = h.pthr;
        ac.words = 6000;
        AdaptRun a = run_adapt(b, ac);
        bool spans_ok = true;
        for (int s = 0; s < 4; ++s) {
            spans_ok = spans_ok && span_at(a, s) == h.span[s] && h.span[s] == expect_span(h.lo[s], h.hi[s], static_cast<int>(h.m));
        }
        const int best_span = h.span[h.best];
        const bool state_ok = (a.state & 3) == static_cast<unsigned>(h.best) && ((a.state >> 2) & 1) == 0 &&
                              ((a.state >> 3) & 1) == 1 && static_cast<int>((a.state >> 8) & 31) == best_span;
        const bool lines_ok = a.lines == thermo_of[h.best] && a.thermo && a.lines_follow;
        const bool lock_ok = a.r.locked && a.rises == 1 && a.fall > a.rise &&
                             (!h.clean_after || (a.r.drops == 0 && !(a.status & 0x10) && a.err_after == 0));
        check(spans_ok && state_ok && lines_ok && lock_ok,
              std::string("adapt: ") + h.name + ": ends at setting " + std::to_string(h.best) + ", span " +
                  std::to_string(best_span) + ", spans as worked" +
                  (h.clean_after ? "; lock held, no error after" : " (its window excludes offset 0: errors after, not judged)"),
              spans_text(a) + ", drops " + std::to_string(a.r.drops) + ", errors after " + std::to_string(a.err_after) +
                  (spans_ok ? "" : ", spans differ") + (state_ok ? "" : ", CTLE_STATE differs") +
                  (lines_ok ? "" : ", lines differ") + (lock_ok ? "" : ", lock or errors differ"));
    }
    // the words count on the worst case (every offset clean to +-m at every setting: windows -3..3, m 2), for
    // a 5, d 4 and for the reset a 7, d 7: bound 5 A + 4 ((2 m + 1)(D + 1) + 66) words (the header), 764 and
    // 3,484; the count must lie within 2 % under the bound (a count beyond it, or far under it, fails); the
    // four spans tie (5 codes each), so the search ends at the manual setting 2
    for (unsigned ad : {0x045u, 0x077u}) {
        AdaptCase ac;
        ac.ctle = 0x2000 | (ad << 4) | 0x6;
        ac.lo = {{-3, -3, -3, -3}};
        ac.hi = {{3, 3, 3, 3}};
        ac.words = 6000;
        AdaptRun a = run_adapt(b, ac);
        const long A = 1L << (ad & 15), D = 1L << (ad >> 4);
        const long bound = 5 * A + 4 * ((2 * 2 + 1) * (D + 1) + 66);
        const long words = (a.fall - a.rise) / 2;
        check(a.fall > a.rise && words <= bound && words >= bound - bound / 50 && (a.state & 3) == 2 && ((a.state >> 8) & 31) == 5,
 "adapt: worst case, a " + std::to_string(ad & 15) + ", d " + std::to_string(ad >> 4) + ", m 2: " + std::to_string(words) +
                  " words, within 2 % under the bound " + std::to_string(bound),
              spans_text(a));
    }
    // enable 0 leaves the logic unchanged: CTLE 0x0003 (setting 3) against 0xfff3 (setting 3, every other
    // field set but adapt_en), the same ideal-sampler run (lock and 1,500 words): rot_o, the integrator, the
    // lock state, ctle_o and PRBS_ERR equal on every cycle
    {
        std::vector<uint64_t> t1, t2;
        for (int k = 0; k < 2; ++k) {
            LoopCase lc;
            lc.tx_phase_ps = 37;
            lc.ppm = 300;
            lc.words_after = 1500;
            lc.writes = {{0x0b, k == 0 ? 0x0003u : 0xfff3u}};
            lc.trace = k == 0 ? &t1 : &t2;
            LoopResult r = ideal_loop(b, lc);
            if (!r.locked) t1.clear();
        }
        check(!t1.empty() && t1 == t2, "adapt: adapt_en 0 with every other field of CTLE set: rot_o, integrator, lock state, ctle_o and PRBS_ERR as with CTLE 0x0003 on every cycle",
              std::to_string(t1.size() / 2) + " and " + std::to_string(t2.size() / 2) + " cycles");
    }
    // a start pulse (CTLE[3]) after the search: the search runs again and ends the same (best first's pattern)
    {
        AdaptCase ac;
        ac.ctle = 0xc456;
        ac.lo = {{-3, -1, -2, -2}};
        ac.hi = {{3, 2, 2, 1}};
        ac.words = 9000;
        long fall1 = -1;
        ac.extra = [&](Bench& bb, long since, AdaptRun& a) {
            if (a.fall >= 0 && fall1 < 0) fall1 = a.fall;
            if (fall1 >= 0 && since == fall1 + 100) hook_write(bb, 0x0b, 0xc45e);
        };
        AdaptRun a = run_adapt(b, ac);
        check(a.rises == 2 && (a.state & 3) == 0 && ((a.state >> 3) & 1) && ((a.state >> 8) & 31) == 7 && b.read(0x0b) == 0xc456,
              "adapt: a start pulse after the search runs it again, to the same setting; CTLE reads without the pulse", spans_text(a));
    }
    // a freeze during the search stops it (busy low within two cycles, the manual setting on the lines, done
    // 0); unfrozen, the search runs again from setting 0 and ends as worked (best last's pattern)
    {
        AdaptCase ac;
        ac.ctle = 0xc455;   // manual setting 1
        ac.lo = {{-2, -2, -1, -3}};
        ac.hi = {{1, 2, 2, 3}};
        ac.words = 9000;
        long frz = -1;
        unsigned st_frozen = 0, lines_frozen = 9;
        ac.extra = [&](Bench& bb, long since, AdaptRun& a) {
            if (a.rise >= 0 && frz < 0 && since == a.rise + 700) { hook_write(bb, 0x00, 0x0003); frz = since; }
            if (frz >= 0 && since == frz + 3) { st_frozen = bb.read(0x1a); lines_frozen = bb.m->ctle_o; }
            if (frz >= 0 && since == frz + 200) hook_write(bb, 0x00, 0x0001);
        };
        AdaptRun a = run_adapt(b, ac);
        check(((st_frozen >> 2) & 3) == 0 && (st_frozen & 3) == 1 && lines_frozen == 1 && a.rises == 2 &&
                  (a.state & 3) == 3 && ((a.state >> 8) & 31) == 7 && a.r.drops == 0,
              "adapt: a freeze stops the search (manual setting 1, not done); unfrozen it runs again and ends at 3",
              "frozen CTLE_STATE " + hex(st_frozen) + ", lines " + std::to_string(lines_frozen) + "; " + spans_text(a));
    }
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Bench b;
    test_decoder(b);
    test_top_codes(b);
    test_loop(b);
    test_detector(b);
    test_lock_detector(b);
    test_lock_windows(b);
    test_lock_thresholds(b);
    test_lock_track(b);
    test_lock_hold(b);
    test_freq_detector(b);
    test_loop_preset(b);
    test_prbs(b);
    test_registers(b);
    test_ctle_manual(b);
    test_top_loop(b);
    test_loop_clamp(b);
    test_decoder_tie(b);
    test_register_map(b);
    test_word_builder(b);
    test_latency(b);
    test_sequencer(b);
    test_top_fd(b);
    test_ideal_loop(b);
    test_track_loop(b);
    test_ctle_adapt(b);
    for (auto* w : {&b.top_watch[0], &b.top_watch[1], &b.top_watch[2], &b.top_watch[3], &b.dec_watch})
        check(w->violations == 0, "lines: " + w->name + " obeyed the retiming rules on every cycle (" +
                                      std::to_string(w->cycle) + " cycles)",
              w->violations ? std::to_string(w->violations) + " violations, first: " + w->first : "");
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail ? 1 : 0;
}
