// link: see link.hpp for the loop's timing.
#include "link.hpp"

#include <cmath>
#include <stdexcept>

#include "bits.hpp"

namespace linkmodel {

namespace {
std::vector<uint8_t> far_end_bits(int prbs, double max_ps, double ui_ps) {
    const size_t n = static_cast<size_t>(max_ps / ui_ps) + 64;
    std::vector<int> b;
    if (prbs == 7) b = bits::prbs7(n);
    else if (prbs == 31) b = bits::prbs31(n);
    else throw std::runtime_error("prbs: 7 or 31, not " + std::to_string(prbs));
    return std::vector<uint8_t>(b.begin(), b.end());
}
}  // namespace

namespace {
// The logic's CTRL register (rtl/pl_regs.sv): [0] enable, [3] prbs31 (0: the checker expects PRBS7). A PRBS31
// run writes CTRL = enable | prbs31 before the given writes, so that the logic's checker (and its lock
// detector, which asks for a clean PRBS window) expects the far end's pattern.
constexpr unsigned reg_ctrl = 0x00, ctrl_enable = 0x0001, ctrl_prbs31 = 0x0008;
LinkConfig with_checker(LinkConfig c) {
    if (c.prbs == 31) c.reg_writes.insert(c.reg_writes.begin(), {reg_ctrl, ctrl_enable | ctrl_prbs31});
    return c;
}
}  // namespace

Link::Link(const Params& p, const LinkConfig& c)
    : p_(p), c_(with_checker(c)), bits_(far_end_bits(c.prbs, c.max_ps + 20000, p.ui_ps)), rx_(p, bits_, 0),
      clock_(p, c.clock, c.seed * 2 + 1), sampler_(rx_, 0.0, c.seed * 2 + 2) {
    // The lines at power-up: the logic's outputs before its first edge (its reset values).
    logic_.edge(0, 0, false);
    apply_lines(logic_.rot());
    lines_next_ = lines_now_;
    ctle_next_ = logic_.ctle();
    rx_.select(ctle_next_);
    sampler_.set_noise(c_.noise ? p_.at(ctle_next_).noise_mv_rms : 0.0);
}

void Link::apply_ctle(int setting) {
    rx_.select(setting);
    sampler_.set_noise(c_.noise ? p_.at(setting).noise_mv_rms : 0.0);
    ++ctle_changes_;
}

// Edge n falls with rotator 0's rising edge of cycle 10 n (at the table's code-0 delay: the word clock's
// own delay after it only shifts every edge alike).
double Link::edge_ps(long n) const { return clock_.ph0_ps(10 * n) + p_.rotator_phase_ps[0]; }
double Link::now_ps() const { return edge_ps(n_ - 1); }

void Link::apply_lines(uint64_t rot) {
    int c[4];
    for (int r = 0; r < 4; ++r) c[r] = decode(static_cast<uint16_t>(rot >> (16 * r)));
    if (!lines_started_) {
        // Rotator r starts at the first unwrapped code at or after rotator 0's whose lines match: it then
        // leads rotator 0 by 0..63 codes (8 r for the logic's c + 8 r).
        code_[0].follow(c[0]);
        for (int r = 1; r < 4; ++r) {
            code_[r].started = true;
            code_[r].u = code_[0].u + ((c[r] - c[0]) % 64 + 64) % 64;
        }
        lines_started_ = true;
    } else {
        for (int r = 0; r < 4; ++r)
            if (std::abs(code_[r].follow(c[r])) > 1) ++code_jumps_;
    }
    lines_now_ = rot;
}

void Link::check_word(uint64_t data40) {
    const int order = c_.prbs, tap = (c_.prbs == 7) ? 6 : 28;
    for (int i = 0; i < 40; ++i) {
        const uint64_t bit = (data40 >> i) & 1u;
        if (check_fill_ >= order) {
            const uint64_t predicted = ((check_hist_ >> (order - 1)) ^ (check_hist_ >> (tap - 1))) & 1u;
            ++check_bits_;
            if (bit != predicted) ++check_errors_;
        } else {
            ++check_fill_;
        }
        check_hist_ = (check_hist_ << 1) | bit;  // bit 0 = newest, bit j-1 = j bits ago
    }
}

void Link::step() {
    // 1. edge n: the logic takes word n - 2 (zeros before), the reset and any register write.
    Word in = queue_.size() >= 2 ? queue_[queue_.size() - 2] : Word{};
    const bool rst_n = n_ >= c_.reset_words;
    if (n_ == c_.reset_words) release_ps_ = edge_ps(n_);
    bool we = false;
    unsigned addr = 0, wdata = 0;
    if (n_ >= c_.reset_words + reg_delay_words && reg_next_ < c_.reg_writes.size()) {
        we = true;
        addr = c_.reg_writes[reg_next_].first;
        wdata = c_.reg_writes[reg_next_].second;
        ++reg_next_;
    }
    logic_.edge(in.data, in.edge, rst_n, we, addr, wdata);
    lines_next_ = logic_.rot();
    ctle_next_ = logic_.ctle();
    if (trace_on)
        trace.push_back({edge_ps(n_), logic_.code(), code_[0].u, logic_.integ(), logic_.lock_state(), logic_.locked(),
                         logic_.timeout()});

    // 2. word n: cycles 10 n .. 10 n + 9; the new lines from cycle 10 n + 2.
    int d[10][8];
    long u[4];
    for (int q = 0; q < 10; ++q) {
        if (q == 2 && lines_next_ != lines_now_) apply_lines(lines_next_);
        if (q == 2 && ctle_next_ != rx_.setting()) apply_ctle(ctle_next_);
        for (int r = 0; r < 4; ++r) u[r] = code_[r].u;
        const long m = 10 * n_ + q;
        for (int s = 0; s < 8; ++s) {
            const double t = clock_.instant_ps(s, m, u) - c_.tx_shift_ps;
            if (t > c_.max_ps) throw std::runtime_error("link: run longer than the far end's bits (max_ps)");
            d[q][s] = sampler_.decide(t);
        }
    }
    Word w = regroup(d);
    if (checking_) check_word(w.data);
    queue_.push_back(w);
    if (queue_.size() > 2) queue_.erase(queue_.begin());
    ++n_;
}

}  // namespace linkmodel
