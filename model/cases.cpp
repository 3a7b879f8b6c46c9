// cases: see cases.hpp.
#include "cases.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace linkmodel {


LockResult run_lock(Link& link, double max_us) {
    LockResult r;
    while (true) {
        link.step();
        if (link.edges() <= link.reset_words()) continue;  // the release is taken at edge reset_words
        Logic& lg = link.logic();
        const double since_us = (link.now_ps() - link.release_ps()) * 1e-6;
        if (r.settled_us < 0 && lg.lock_state() >= 1) r.settled_us = since_us;
        if (lg.locked() || lg.timeout() || since_us >= max_us) {
            r.locked = lg.locked();
            r.timeout = lg.timeout();
            r.lock_us = since_us;
            r.code = lg.code();
            r.rot = lg.rot();
            r.u0 = link.u(0);
            r.integ = lg.integ();
            r.ctle = link.ctle();
            return r;
        }
    }
}

namespace {
// rtl/pl_regs.sv
constexpr unsigned reg_ctrl = 0x00, reg_code_offset = 0x08, reg_code = 0x11;
constexpr unsigned reg_ctle = 0x0b, reg_ctle_state = 0x1a, reg_ctle_span01 = 0x1b, reg_ctle_span23 = 0x1c;
constexpr unsigned ctrl_enable = 0x0001, ctrl_freeze = 0x0002, ctrl_prbs31 = 0x0008, ctrl_err_clr = 0x0100;
}  // namespace

DriftResult run_drift(const Params& p, const DriftConfig& c) {
    LinkConfig lc;
    lc.clock.ppm = c.ppm;
    lc.clock.drift = true;
    lc.clock.t_drift_ps = 1e300;  // fast-corner delay until the count starts
    lc.seed = c.seed;
    lc.prbs = 31;
    lc.reg_writes = c.reg_writes;
    lc.max_ps = (c.max_us + c.settle_us) * 1e6 + (c.bits + 4000) * p.ui_ps;
    Link link(p, lc);
    DriftResult d;
    d.lock = run_lock(link, c.max_us);
    const double t_end = link.now_ps() + c.settle_us * 1e6;
    bool clear_written = false;
    while (true) {
        if (!clear_written && link.edge_ps(link.edges() + 4) >= t_end) {
            link.write_reg(reg_ctrl, (link.logic().read_reg(reg_ctrl) & 0x00FF) | ctrl_err_clr);  // CTRL as read, err_clr
            clear_written = true;
        }
        if (link.now_ps() >= t_end) break;
        link.step();
    }
    for (long k = 0; link.writes_pending() > 0 || link.logic().prbs_err() != 0; ++k) {
        if (k > 1000) throw std::runtime_error("drift: the checker did not read 0 within 1000 edges of its clear");
        link.step();
    }
    const double t_start = link.now_ps();
    link.clock_mut().set_drift(true, t_start);
    link.start_checking();
    while (link.check_bits() < c.bits) link.step();
    d.drift_us = (link.now_ps() - t_start) * 1e-6;
    d.logic_errors = link.logic().prbs_err();
    d.saturated = d.logic_errors >= 0xFFFF;
    d.bits = link.check_bits();
    d.model_errors = link.check_errors();
    d.locked_at_end = link.logic().locked();
    d.code_jumps = link.code_jumps();
    d.ctle = link.ctle();
    d.ctle_changes = link.ctle_changes();
    return d;
}

JtolTrial jtol_trial(const Params& p, const JtolConfig& c, double uipp) {
    JtolTrial t;
    LinkConfig lc;
    lc.clock.ppm = c.ppm;
    lc.prbs = 31;
    lc.seed = c.seed;
    lc.reg_writes = c.reg_writes;
    lc.max_ps = (c.lock_max_us + c.settle_us) * 1e6 + (c.bits + 1000) * p.ui_ps + 1e5;
    lc.noise = c.noise;
    lc.clock.rj = c.rj;
    Link link(p, lc);
    if (c.require_lock) {
        LockResult lr = run_lock(link, c.lock_max_us);
        if (!lr.locked) return t;
        t.locked = true;
    } else {
        while (link.edges() < link.reset_words() + reg_delay_words + static_cast<long>(lc.reg_writes.size()) + 2) link.step();
        t.locked = true;  // not asked
    }
    const double t_settle_end = link.now_ps() + c.settle_us * 1e6;
    while (link.now_ps() < t_settle_end) link.step();
    if (c.freeze_after_lock) {   // CTRL as read, with freeze; applied (and one edge more) before the jitter
        link.write_reg(reg_ctrl, (link.logic().read_reg(reg_ctrl) & 0x00FF) | ctrl_freeze);
        while (link.writes_pending() > 0) link.step();
        link.step();
    }
    link.clock_mut().set_sj(uipp, c.sj_hz, link.now_ps());
    // two words of latency pass before the checker sees jittered bits; counting starts with them
    link.start_checking();
    const unsigned err0 = link.logic().prbs_err();
    while (link.check_bits() < c.bits) link.step();
    t.bits = link.check_bits();
    t.model_errors = link.check_errors();
    t.logic_errors = link.logic().prbs_err() - err0;
    t.ctle = link.ctle();
    return t;
}

JtolResult jtol_bisect(const Params& p, const JtolConfig& c) {
    JtolResult r;
    auto pass = [&](double a) {
        ++r.trials;
        JtolTrial t = jtol_trial(p, c, a);
        r.ctle = t.ctle;
        return t.locked && t.model_errors == 0 && t.logic_errors == 0;
    };
    double lo = 0, hi = 2 * slew_bound_uipp(c.sj_hz, c.ppm) + 1.0;
    if (!pass(0)) { r.uipp = 0; r.fail_uipp = 0; return r; }
    while (pass(hi)) {
        lo = hi;
        hi *= 2;
        if (hi > c.hi_cap_uipp) { r.uipp = lo; r.fail_uipp = INFINITY; return r; }
    }
    while (hi - lo > std::max(c.resolution_uipp, c.resolution_rel * lo)) {
        const double mid = 0.5 * (lo + hi);
        if (pass(mid)) lo = mid; else hi = mid;
    }
    r.uipp = lo;
    r.fail_uipp = hi;
    return r;
}

CodeScanResult code_scan(const Params& p, const CodeScanConfig& c) {
    if (c.from > c.to || c.from < -32 || c.to > 31) throw std::runtime_error("codescan: offsets must be -32 <= from <= to <= 31");
    if (c.bits == 0) throw std::runtime_error("codescan: no bits to count");
    CodeScanResult r;
    LinkConfig lc;
    lc.clock.ppm = c.ppm;
    lc.prbs = c.prbs;
    lc.seed = c.seed;
    lc.reg_writes = c.reg_writes;
    const double n_offsets = c.to - c.from + 1;
    // the lock, then per offset: the walk (at most 64 words), the settling, the clear and the count
    lc.max_ps = (c.lock_max_us + 2) * 1e6 +
                n_offsets * ((static_cast<double>(c.bits) + 80.0 * (200 + c.settle_edges + c.checker_lag_edges)) * p.ui_ps);
    Link link(p, lc);
    // A loop that does not lock (time-out flag or lock_max_us) is a result, not a failure to run: the freeze
    // then holds the loop where it stands and the scan counts there (r.lock.locked says so), as the port's
    // firmware would find it.
    r.lock = run_lock(link, c.lock_max_us);
    Logic& lg = link.logic();
    const unsigned ctrl = ctrl_enable | ctrl_freeze | (c.prbs == 31 ? ctrl_prbs31 : 0u);
    auto drain = [&]() {   // steps until every queued write is applied, and one edge more (its effect)
        while (link.writes_pending() > 0) link.step();
        link.step();
    };
    link.write_reg(reg_ctrl, ctrl);
    drain();
    r.loop_code = static_cast<int>((lg.read_reg(reg_code) >> 8) & 63u);
    for (int o = c.from; o <= c.to; ++o) {
        link.write_reg(reg_code_offset, static_cast<unsigned>(o) & 63u);
        drain();
        const int target = ((r.loop_code + o) % 64 + 64) % 64;
        long walked = 0;
        while (lg.code() != target) {
            if (++walked > 200) throw std::runtime_error("codescan: rotator 0 did not reach code " + std::to_string(target));
            link.step();
        }
        for (long k = 0; k < c.settle_edges; ++k) link.step();
        link.write_reg(reg_ctrl, ctrl | ctrl_err_clr);
        drain();
        link.step();  // the checker's first word after the clear only fills its history
        CodeScanPoint q;
        q.offset = o;
        q.code = lg.code();
        const unsigned l0 = lg.prbs_err();
        const uint64_t b0 = link.check_bits(), e0 = link.check_errors();
        link.start_checking();
        while (link.check_bits() - b0 < c.bits) {
            link.step();
            if (lg.code() != target) throw std::runtime_error("codescan: rotator 0 left code " + std::to_string(target));
        }
        q.bits = link.check_bits() - b0;
        q.model_errors = link.check_errors() - e0;
        link.stop_checking();
        for (long k = 0; k < c.checker_lag_edges; ++k) link.step();
        const unsigned l1 = lg.prbs_err();
        q.logic_errors = l1 - l0;
        q.saturated = l1 >= 65535u;
        if (static_cast<int>((lg.read_reg(reg_code) >> 8) & 63u) != r.loop_code)
            throw std::runtime_error("codescan: the frozen loop's code moved");
        r.points.push_back(q);
    }
    r.locked_at_end = lg.locked();
    r.ctle = link.ctle();
    r.ctle_changes = link.ctle_changes();
    return r;
}

AdaptResult run_adapt(const Params& p, const AdaptConfig& c) {
    LinkConfig lc;
    lc.clock.ppm = c.ppm;
    lc.prbs = c.prbs;
    lc.seed = c.seed;
    lc.reg_writes.emplace_back(reg_ctle, c.ctle_reg & 0xFFFFu);
    lc.reg_writes.insert(lc.reg_writes.end(), c.reg_writes.begin(), c.reg_writes.end());
    lc.max_ps = (c.max_us + c.after_us + 2) * 1e6;
    Link link(p, lc);
    Logic& lg = link.logic();
    AdaptResult r;
    r.lock = run_lock(link, c.max_us);   // the search begins at the entry into lock; the walk goes on below
    r.lock_edges = link.edges() - 1 - link.reset_words();
    auto since_us = [&]() { return (link.now_ps() - link.release_ps()) * 1e-6; };
    while (true) {
        if (lg.read_reg(reg_ctle_state) & 0x8u) {
            r.done = true;
            r.done_edges = link.edges() - 1 - link.reset_words();
            r.done_us = since_us();
            break;
        }
        if (since_us() >= c.max_us) break;
        link.step();
    }
    const double t_end = link.now_ps() + c.after_us * 1e6;
    while (link.now_ps() < t_end) link.step();
    // The rot_o word is read where it holds for an edge: a step across an octant boundary passes for one
    // clk_i cycle through a state of the new code's phase whose lines are those of no code
    // (pl_rotator_decoder: the thermometer of one code, the selector of the other), and the lane ties its
    // lines to a code's word. At most one step a word (two edges), so a held word comes within a few edges.
    for (uint64_t prev = lg.rot(), k = 0;; ++k) {
        if (k > 64) throw std::runtime_error("adapt: the rotator lines did not hold for an edge in 64 edges");
        link.step();
        const uint64_t now = lg.rot();
        if (now == prev) break;
        prev = now;
    }
    r.state = lg.read_reg(reg_ctle_state);
    r.setting = static_cast<int>(r.state & 3u);
    r.chosen_span = static_cast<int>((r.state >> 8) & 31u);
    const unsigned s01 = lg.read_reg(reg_ctle_span01), s23 = lg.read_reg(reg_ctle_span23);
    r.span[0] = static_cast<int>(s01 & 31u);
    r.span[1] = static_cast<int>((s01 >> 8) & 31u);
    r.span[2] = static_cast<int>(s23 & 31u);
    r.span[3] = static_cast<int>((s23 >> 8) & 31u);
    r.ctle = link.ctle();
    r.code = lg.code();
    r.loop_code = static_cast<int>((lg.read_reg(reg_code) >> 8) & 63u);
    r.rot = lg.rot();
    r.locked = lg.locked();
    r.ctle_changes = link.ctle_changes();
    return r;
}

CodeSpan code_span(const std::vector<CodeScanPoint>& pts) {
    if (pts.empty()) throw std::runtime_error("code_span: no offsets");
    for (size_t i = 1; i < pts.size(); ++i)
        if (pts[i].offset != pts[i - 1].offset + 1) throw std::runtime_error("code_span: offsets not consecutive and ascending");
    CodeSpan s;
    size_t z = pts.size();
    for (size_t i = 0; i < pts.size(); ++i)
        if (pts[i].offset == 0) z = i;
    if (z == pts.size() || !pts[z].clean()) return s;  // offset 0 not scanned or with errors: span 0
    s.zero_clean = true;
    size_t a = z, b = z;
    while (a > 0 && pts[a - 1].clean()) --a;
    while (b + 1 < pts.size() && pts[b + 1].clean()) ++b;
    s.lo = pts[a].offset;
    s.hi = pts[b].offset;
    s.codes = s.hi - s.lo + 1;
    s.open_lo = a == 0;
    s.open_hi = b + 1 == pts.size();
    return s;
}

std::pair<int, int> parse_offsets(const std::string& s) {
    const size_t colon = s.find(':');
    if (colon == std::string::npos) throw std::runtime_error("offsets: 'LO:HI', not '" + s + "'");
    auto num = [&](const std::string& w) {
        size_t used = 0;
        int v = 0;
        try { v = std::stoi(w, &used, 10); } catch (const std::exception&) { used = 0; }
        if (w.empty() || used != w.size()) throw std::runtime_error("offsets: not a whole number: '" + w + "'");
        return v;
    };
    const int lo = num(s.substr(0, colon)), hi = num(s.substr(colon + 1));
    if (lo > hi || lo < -32 || hi > 31) throw std::runtime_error("offsets: need -32 <= LO <= HI <= 31, not '" + s + "'");
    return {lo, hi};
}

double slew_bound_uipp(double sj_hz, double ppm) {
    const double f_upd = 125e6;
    return (1.0 / 16.0) * f_upd / (M_PI * sj_hz) * (1.0 - std::fabs(ppm) / 781.25);
}

}  // namespace linkmodel
