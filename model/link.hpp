// link: one run of the whole receive link, a ck250 period (4 ns, ten rotator cycles) at a time.
//
//   far end (PRBS) -> received v(t) (received.hpp) -> eight samplers at their instants (clock.hpp,
//   sampler.hpp) -> regrouping into a 40 + 40 bit word (regroup.hpp) -> the Verilated logic (logic.hpp)
//   -> rot_o -> rotator codes (rotator.hpp) -> the next instants.
//
// Timing of the loop (n counts the ck250 edges of the run; cycle m the rotator cycles, m0 = 0):
//   - ck250 edge n falls with rotator 0's clock edge of cycle 10 n (div2 and div5 count rotator 0's edges:
//     the word clock follows rotator 0's code, so the framing never slips);
//   - word n is sampled in cycles 10 n .. 10 n + 9 and reaches the logic's data_i / edge_i inputs for the
//     edge n + 2 (the slice's latency: demux12, deser5's shift and load on ck5, then the logic's input
//     register takes it; 4 to 8 ns after its bits were sampled);
//   - rot_o, registered on edge n, moves the rotators from cycle 10 n + 2 on (0.8 ns later: the lines'
//     CMOS drivers and the rotator's NOR gates, a few hundred ps, with margin); the rotator's own settling
//     is part of its table;
//   so a decision of word n moves the clock at the earliest in cycle 10 (n + 2) + 2, plus the logic's own
//   register stages (its header states them);
//   - the CTLE's setting (the logic's ctle_o, the pk1..pk3 lines, Logic::ctle()), registered on edge n, is put
//     in force in the received signal and its noise (received.hpp: select, which states the model of a
//     change) from cycle 10 n + 2 on, with the rotator lines: the pk lines are driven as the rotator lines
//     are (CMOS drivers through 1 kohm); the CTLE's own settling after the lines move is not modelled. A file
//     of one fixed response (params.hpp) takes any setting alike.
// Reset: rst_ni is held low for the first reset_words edges and released before edge reset_words; lock
// times count from that release. Register writes are applied one an edge from the 4th edge after the
// release on (the logic's two-flop reset synchroniser holds its registers
// in reset for the first two), in the order given.
// Far end: PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) of tools/bits.hpp, bit k launched at
// k ui_ps + tx_shift_ps. The logic's checker expects PRBS7 from reset; a PRBS31 run first writes CTRL =
// enable | prbs31 (0x0009), then the given writes (gains and the like).
// Check: besides the logic's own checker (prbs_err_o), the run counts the data stream's errors
// against the PRBS recursion itself (self-synchronising, as a checker does: bit i is in error when it
// differs from bit i - order xor bit i - tap of the received stream; one wrong bit so counts 3 times).
#pragma once
#include <cstdint>
#include <string>
#include <utility>
#include <vector>

#include "clock.hpp"
#include "logic.hpp"
#include "params.hpp"
#include "received.hpp"
#include "regroup.hpp"
#include "rotator.hpp"
#include "sampler.hpp"

namespace linkmodel {

constexpr long reg_delay_words = 4;

struct LinkConfig {
    ClockConfig clock;
    int prbs = 31;               // 7 or 31
    uint64_t seed = 1;
    double tx_shift_ps = 0;
    bool noise = true;           // false: no voltage noise (deterministic cases)
    long reset_words = 16;
    double max_ps = 100e6;       // far-end bits are made for this long a run
    std::vector<std::pair<unsigned, unsigned>> reg_writes;
};

struct TracePoint {
    double t_ps;
    int code;                    // logic's code_o
    long u0;                     // rotator 0's unwrapped code as the model follows it
    int integ, lock_state;
    bool locked, timeout;
};

class Link {
public:
    Link(const Params& p, const LinkConfig& c);

    void step();                          // one ck250 edge and the word after it
    long edges() const { return n_; }
    double edge_ps(long n) const;         // time of ck250 edge n
    double now_ps() const;                // time of the last edge taken
    double release_ps() const { return release_ps_; }
    long reset_words() const { return c_.reset_words; }
    Logic& logic() { return logic_; }
    const Clock& clock() const { return clock_; }
    Clock& clock_mut() { return clock_; }
    long u(int r) const { return code_[r].u; }
    uint64_t lines() const { return lines_now_; }
    int ctle() const { return rx_.setting(); }           // the CTLE setting in force in the received signal
    long ctle_changes() const { return ctle_changes_; }  // how often it changed after the power-up
    double noise_mv_rms() const { return sampler_.noise_mv_rms(); }  // the samplers' noise in force
    // A register write after those of the configuration, applied on a later edge (one write an edge, in the
    // order given, from the 4th edge after the release on); writes_pending() counts those not applied yet.
    void write_reg(unsigned addr, unsigned value) { c_.reg_writes.emplace_back(addr, value); }
    size_t writes_pending() const { return c_.reg_writes.size() - reg_next_; }

    // The model's own count of the data stream against the PRBS recursion, from start_checking() on.
    void set_tx_shift(double ps) { c_.tx_shift_ps = ps; }
    void start_checking() { checking_ = true; check_hist_ = 0; check_fill_ = 0; }
    void stop_checking() { checking_ = false; }
    uint64_t check_bits() const { return check_bits_; }
    uint64_t check_errors() const { return check_errors_; }
    uint64_t code_jumps() const { return code_jumps_; }   // line updates that moved a rotator by more than 1 code

    bool trace_on = false;
    std::vector<TracePoint> trace;

private:
    void apply_lines(uint64_t rot);
    void apply_ctle(int setting);
    void check_word(uint64_t data40);

    const Params& p_;
    LinkConfig c_;
    std::vector<uint8_t> bits_;
    Received rx_;
    Clock clock_;
    Sampler sampler_;
    Logic logic_;
    RotatorCode code_[4];
    uint64_t lines_now_ = 0, lines_next_ = 0;
    int ctle_next_ = 0;
    long ctle_changes_ = 0;
    bool lines_started_ = false;
    std::vector<Word> queue_;             // words sampled, not yet given to the logic
    long n_ = 0;
    double release_ps_ = 0;
    size_t reg_next_ = 0;
    bool checking_ = false;
    uint64_t check_hist_ = 0;
    int check_fill_ = 0;
    uint64_t check_bits_ = 0, check_errors_ = 0, code_jumps_ = 0;
};

}  // namespace linkmodel
