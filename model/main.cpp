// linkmodel: the bit-by-bit link model of the periodlock slice around the Verilated logic.
//
//   linkmodel --params FILE --case CASE [options]
//
// Cases (each prints `name = number` lines; every case also prints rj_ps_rms and noise_mv_rms, the random
// jitter and noise it assumes, never zero, and ctle_setting, the CTLE setting whose response and noise it
// used (at the run's end in the cases that run the logic: noise_mv_rms and pulse_fit_rms_mv are that
// setting's), with ctle_fixed (1: a parameter file of one fixed response, params.hpp) and channel; exit 0
// when the run ran, 1 on any failure to run, 2 on a usage error).
// CTLE setting: the cases that run the logic (lock, drift, jtol, trial, codescan, adapt) follow the logic's
// own setting (ctle_o; link.hpp), the reset setting 2 unless a register write (--regs 0x0b=...) or the
// adaptation changes it; they take no --ctle. The cases without logic (eye, margin, scan) take --ctle K
// (0 .. 3), which a parameter file per setting requires and a file of one fixed response does not (any K
// then takes its one response):
//   lock   from reset at --ppm until the logic's locked_o, its time-out flag, or --max-us (default 100)
//          after the reset's release: locked, timeout_flagged, lock_us, settled_us, code, rot_lines, u0,
//          integ, gain_reg (the logic's GAIN register at the end); --trace FILE writes one line an
//          edge (t_us code u0 integ lock_state locked timeout), going on --trace-after-us past the lock.
//   drift  from reset at --ppm (default +300) with the clock-path delay at its fast-corner value; after
//          the lock run (lock, time-out flag or --max-us) and --settle-us (default 2), the delay moves
//          fast -> slow in 100 us, then back, and so on (clock.hpp), while --bits (default 1e7) PRBS31 bits
//          are counted on the loop as it is (cases.hpp, run_drift): drift_locked (0: the link did not lock,
//          a result, exit 0), drift_errors (the logic's checker, prbs_err_o, cleared at the count's start),
//          drift_checker_saturated (1: the counter stopped at 65535, drift_errors is a lower bound),
//          drift_bits, model_check_errors (the model's own count, link.hpp); exit 1 when the two counts
//          disagree on whether there were errors.
//   jtol   the largest sinusoidal amplitude at --sj-hz with no error in --bits (default 1e6) PRBS31 bits at
//          --ppm (default +300), by bisection (cases.hpp): jtol_uipp, jtol_fail_uipp, slew_bound_uipp,
//          trials; --sweep F1,F2,... instead prints one `sweep_hz = F jtol_uipp = A slew_bound_uipp = B`
//          line a frequency (and writes them to --out FILE if given). --freeze-after-lock 1 writes CTRL freeze
//          after the lock and --settle-us, before the jitter starts (jtol and trial): the tolerance of a loop
//          that does not follow at all, the eye-limited floor (run it at --ppm 0: a frozen loop cannot hold
//          an offset).
//   trial  one jitter trial at --sj-uipp and --sj-hz: trial_locked, trial_bits, trial_model_errors,
//          trial_logic_errors.
//   eye    the deterministic eye at the data-sampler input (margin.hpp) over [--from-ps, --to-ps] of a
//          --prbs (default 7) stream of --bits bits: eye_width_ui, eye_centre_ps, eye_crossings.
//   margin the four data samplers' horizontal sampling margins (margin.hpp, tools/margins.hpp) at the rotators'
//          lines --rot-lines W (the logic's rot_o word, 64 bits in hex: rotator r's 16 lines at bits [16 r +: 16],
//          each decoded to its code) over [--from-ps, --to-ps] of a --prbs (default 7) stream of --bits bits:
//          for N = 0..3 margin_left_ps_dN, margin_right_ps_dN (less setup_ps and hold_ps), margin_instants_dN,
//          margin_phase_ps_dN (the instant modulo 400 ps); then margin_left_ps, margin_right_ps (the worst of
//          each over the four), margin_left_of, margin_right_of (0..3: the sampler that set it), margin_ps (the
//          smaller of the two worsts), margin_code_rR (R = 0..3), margin_crossings, setup_ps, hold_ps.
//   scan   the bathtub of a fixed data-sampler phase (margin.hpp), --bits a phase, --step-ps:
//          scan_width_ui_1e12 (phases whose estimate is below 1e-12, in UI), scan_min_ber_est;
//          --out FILE writes `phase_ps bits errors ber_est` lines.
//   adapt  the CTLE adaptation from reset (cases.hpp, run_adapt) at --ppm (default 0) on a --prbs (default 31)
//          stream: CTLE = --ctle-reg (default 0xc776: the reset fields with adapt_en) written on the 4th edge
//          after the release, then --regs; the run steps until the logic's done flag (CTLE_STATE[3]) or
//          --max-us (default 2000) after the release, then --after-us (default 20) more: adapt_done,
//          adapt_edges (ck250 edges, 4 ns), adapt_words (the logic's 80-bit words, 8 ns, as its registers count
//          them) and adapt_us, from the release to done (-1 if never); adapt_lock_words (release to the first
//          lock), adapt_search_words (the first lock to done; -1 if never), adapt_setting (CTLE_STATE[1:0] at the end),
//          adapt_model_setting (the setting in force in the received signal), adapt_span_codes (the chosen
//          setting's span, CTLE_STATE[12:8]), adapt_span_sK (K = 0..3, CTLE_SPAN01 / CTLE_SPAN23),
//          adapt_state (CTLE_STATE in hex), adapt_lock_us (the first lock), adapt_first_locked, code,
//          loop_code, rot_lines (the logic's rot_o word, as the lock case prints it), locked (at the end),
//          ctle_changes.
//   codescan  the logic's own eye-width scan by rotator code (cases.hpp): from reset at --ppm (default 0) on a
//          --prbs (default 7) stream until locked_o, then CTRL freeze holds the loop at its code c, and for each
//          offset o of --offsets LO:HI (default -16:15) CODE_OFFSET = o moves the data rotators 0 and 2 to
//          c + o, c + o + 16 (the edge rotators stay at c + 8, c + 24) and --bits (default 100000) data bits
//          are counted: one `codescan_offset = o code = C errors = E model_errors = M bits = B saturated = S`
//          line an offset (E: the logic's checker, prbs_err_o, saturating at 65535; M: the model's own count;
//          both count a wrong bit three times, once at each tap), and --out FILE the same as
//          `offset code errors model_errors bits` lines; then codescan_locked (0 when the loop did not lock by
//          the time-out or --max-us: the scan then runs where the frozen loop stands), codescan_locked_code (c),
//          codescan_lock_us,
//          codescan_span_codes (the widest run of consecutive error-free offsets that holds offset 0; 0 when
//          offset 0 has errors), codescan_span_ui (codes / 16), codescan_span_lo, codescan_span_hi,
//          codescan_offset0_clean, codescan_span_open (1 when the run reaches an end of the scanned range: the
//          span is then only a lower bound), codescan_locked_at_end, codescan_ctle (the logic's setting in
//          force; --regs 0x0b=0xc770+K holds setting K with the adaptation off), codescan_ctle_changes.
// Common options: --seed S (default 1), --regs A=V,A=V,... register writes after the reset's release
// (addresses and values decimal or 0x hex), --tx-shift-ps X (the far end's launch time).
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "cases.hpp"
#include "cli.hpp"
#include "margin.hpp"
#include "params.hpp"
#include "rotator.hpp"

using namespace linkmodel;

namespace {

std::vector<std::pair<unsigned, unsigned>> parse_regs(const std::string& s) {
    std::vector<std::pair<unsigned, unsigned>> out;
    std::istringstream in(s);
    for (std::string item; std::getline(in, item, ',');) {
        size_t eq = item.find('=');
        if (eq == std::string::npos) throw cli::Usage("--regs: 'A=V' items, not '" + item + "'");
        auto num = [&](const std::string& w) {
            char* end = nullptr;
            unsigned long v = std::strtoul(w.c_str(), &end, 0);
            if (w.empty() || *end || v > 0xFFFF) throw cli::Usage("--regs: not a 16-bit number: '" + w + "'");
            return static_cast<unsigned>(v);
        };
        out.emplace_back(num(item.substr(0, eq)), num(item.substr(eq + 1)));
    }
    return out;
}

std::vector<double> parse_list(const std::string& s) {
    std::vector<double> out;
    std::istringstream in(s);
    for (std::string item; std::getline(in, item, ',');) {
        char* end = nullptr;
        double v = std::strtod(item.c_str(), &end);
        if (item.empty() || *end || !(v > 0)) throw cli::Usage("--sweep: positive numbers, not '" + item + "'");
        out.push_back(v);
    }
    if (out.empty()) throw cli::Usage("--sweep: empty");
    return out;
}

// ctle: the CTLE setting whose response and noise the case used (at its end, for the cases with logic)
void common(const Params& p, int ctle) {
    const CtleSetting& cs = p.at(ctle);
    std::printf("corner = %s\n", p.corner.c_str());
    std::printf("channel = %s\nctle_setting = %d\nctle_fixed = %d\n", p.channel.c_str(), ctle, p.ctle_fixed ? 1 : 0);
    std::printf("rj_ps_rms = %.4f\n", rj_ps_rms(p));
    std::printf("noise_mv_rms = %.4f\n", cs.noise_mv_rms);
    std::printf("pulse_fit_rms_mv = %.4f\n", cs.pulse_fit_rms_mv);  // the pulse fit's residual: how far superposition held
}

// --ctle K of the cases without logic: required with a file per setting, optional (0) with one fixed response
int ctle_arg(const cli::Args& a, const Params& p) {
    if (!a.has("ctle")) {
        if (p.ctle_fixed) return 0;
        throw cli::Usage("--ctle K: the CTLE setting (0 .. 3), required with a parameter file per setting");
    }
    const unsigned long k = a.whole("ctle", 0);
    if (k >= static_cast<unsigned long>(ctle_setting_count)) throw cli::Usage("--ctle: 0 .. 3, not " + std::to_string(k));
    p.table_of(static_cast<int>(k));  // the file holds it, or this throws
    return static_cast<int>(k);
}

int run(int argc, char** argv) {
    cli::Args a(argc, argv, {"params", "case", "ppm", "bits", "seed", "sj-uipp", "sj-hz", "prbs", "from-ps", "to-ps",
                             "trace", "trace-after-us", "tx-shift-ps", "max-us", "regs", "sweep", "step-ps", "out", "settle-us",
                             "offsets", "freeze-after-lock", "rot-lines", "ctle", "ctle-reg", "after-us"});
    if (!a.positional.empty()) throw cli::Usage("no positional argument is taken");
    const Params p = read_params(a.text("params"));
    const std::string kase = a.text("case");
    const uint64_t seed = a.whole("seed", 1);
    const auto regs = a.has("regs") ? parse_regs(a.text("regs")) : std::vector<std::pair<unsigned, unsigned>>{};
    const auto t0 = std::chrono::steady_clock::now();
    auto cpu = [&]() { return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(); };
    const bool no_logic = kase == "eye" || kase == "margin" || kase == "scan";
    if (a.has("ctle") && !no_logic)
        throw cli::Usage("--ctle is for the cases without logic (eye, margin, scan); this case follows the logic's "
                         "setting (--regs 0x0b=...)");
    if ((a.has("ctle-reg") || a.has("after-us")) && kase != "adapt") throw cli::Usage("--ctle-reg and --after-us are the adapt case's");

    if (kase == "lock") {
        const double ppm = a.number("ppm", 0), max_us = a.number("max-us", 100);
        LinkConfig lc;
        lc.clock.ppm = ppm;
        lc.seed = seed;
        lc.prbs = static_cast<int>(a.whole("prbs", 31));
        lc.tx_shift_ps = a.number("tx-shift-ps", 0);
        lc.reg_writes = regs;
        lc.max_ps = (max_us + 1 + a.number("trace-after-us", 0)) * 1e6;
        Link link(p, lc);
        link.trace_on = a.has("trace");
        LockResult r = run_lock(link, max_us);
        // --trace-after-us: the trace goes on that long after the lock (the figures above are at the lock)
        const double after_us = a.number("trace-after-us", 0);
        const double t_after = link.now_ps() + after_us * 1e6;
        if (a.has("trace"))
            while (link.now_ps() < t_after) link.step();
        if (a.has("trace")) {
            std::ofstream f(a.text("trace"));
            f << "# t_us code u0 integ lock_state locked timeout  (linkmodel --case lock --ppm " << ppm << " --seed "
              << seed << ", parameters " << a.text("params") << ", corner " << p.corner << ")\n";
            for (const TracePoint& t : link.trace)
                f << (t.t_ps - link.release_ps()) * 1e-6 << ' ' << t.code << ' ' << t.u0 << ' ' << t.integ << ' '
                  << t.lock_state << ' ' << t.locked << ' ' << t.timeout << '\n';
            if (!f) throw std::runtime_error("cannot write " + a.text("trace"));
        }
        common(p, r.ctle);
        std::printf("ppm = %g\nlocked = %d\ntimeout_flagged = %d\nlock_us = %.3f\nsettled_us = %.3f\n", ppm, r.locked,
                    r.timeout, r.lock_us, r.settled_us);
        std::printf("gain_reg = 0x%04x\n", link.logic().read_reg(0x01));  // GAIN as the run left it (reset value unless written)
        std::printf("code = %d\nrot_lines = 0x%016llx\nu0 = %ld\ninteg = %d\ncode_jumps = %llu\n", r.code,
                    static_cast<unsigned long long>(r.rot), r.u0, r.integ,
                    static_cast<unsigned long long>(link.code_jumps()));
    } else if (kase == "drift") {
        const double ppm = a.number("ppm", 300), settle_us = a.number("settle-us", 2), max_us = a.number("max-us", 100);
        const uint64_t nbits = a.whole("bits", 10000000);
        DriftConfig dc;
        dc.ppm = ppm;
        dc.settle_us = settle_us;
        dc.max_us = max_us;
        dc.bits = nbits;
        dc.seed = seed;
        dc.reg_writes = regs;
        const DriftResult d = run_drift(p, dc);
        common(p, d.ctle);
        std::printf("ppm = %g\ndrift_locked = %d\nlock_us = %.3f\ndrift_us = %.1f\n", ppm, d.lock.locked, d.lock.lock_us,
                    d.drift_us);
        std::printf("drift_errors = %u\ndrift_checker_saturated = %d\ndrift_bits = %llu\nmodel_check_errors = %llu\n"
                    "locked_at_end = %d\ncode_jumps = %llu\n",
                    d.logic_errors, d.saturated, static_cast<unsigned long long>(d.bits),
                    static_cast<unsigned long long>(d.model_errors), d.locked_at_end,
                    static_cast<unsigned long long>(d.code_jumps));
        std::printf("ctle_changes = %ld\n", d.ctle_changes);
        // a saturated counter has errors too, so the check holds for it as well
        if ((d.logic_errors == 0) != (d.model_errors == 0))
            throw std::runtime_error("drift: the logic's checker and the model's count disagree on whether there were errors");
    } else if (kase == "jtol" || kase == "trial") {
        JtolConfig jc;
        jc.ppm = a.number("ppm", 300);
        jc.bits = a.whole("bits", 1000000);
        jc.seed = seed;
        jc.settle_us = a.number("settle-us", 2);
        jc.lock_max_us = a.number("max-us", 100);
        jc.reg_writes = regs;
        jc.freeze_after_lock = a.whole("freeze-after-lock", 0) != 0;
        if (kase == "trial") {
            const double hz = a.number("sj-hz");
            jc.sj_hz = hz;
            jc.bits = std::max<uint64_t>(jc.bits, static_cast<uint64_t>(2e10 / hz));
            JtolTrial t = jtol_trial(p, jc, a.number("sj-uipp"));
            common(p, t.ctle);
            std::printf("trial_locked = %d\ntrial_bits = %llu\ntrial_model_errors = %llu\ntrial_logic_errors = %llu\n",
                        t.locked, static_cast<unsigned long long>(t.bits),
                        static_cast<unsigned long long>(t.model_errors), static_cast<unsigned long long>(t.logic_errors));
        } else {
            std::vector<double> freqs = a.has("sweep") ? parse_list(a.text("sweep")) : std::vector<double>{a.number("sj-hz")};
            std::ofstream out;
            if (a.has("out")) {
                out.open(a.text("out"));
                out << "# sj_hz jtol_uipp fail_uipp slew_bound_uipp bits  (linkmodel --case jtol --ppm " << jc.ppm
                    << " --seed " << seed << ", parameters " << a.text("params") << ", corner " << p.corner << ")\n";
            }
            std::printf("ppm = %g\n", jc.ppm);
            int last_ctle = -1;   // the setting at the end of the last trial (common's lines follow the sweep)
            for (double hz : freqs) {
                JtolConfig c = jc;
                c.sj_hz = hz;
                c.bits = std::max<uint64_t>(jc.bits, static_cast<uint64_t>(2e10 / hz));  // two periods at least
                JtolResult r = jtol_bisect(p, c);
                last_ctle = r.ctle;
                const double sb = slew_bound_uipp(hz, c.ppm);
                if (a.has("sweep"))
                    std::printf("sweep_hz = %g jtol_uipp = %.4f slew_bound_uipp = %.4f\n", hz, r.uipp, sb);
                else
                    std::printf("sj_hz = %g\njtol_uipp = %.4f\njtol_fail_uipp = %.4f\nslew_bound_uipp = %.4f\n"
                                "jtol_bits = %llu\ntrials = %d\n",
                                hz, r.uipp, r.fail_uipp, sb, static_cast<unsigned long long>(c.bits), r.trials);
                if (out.is_open()) out << hz << ' ' << r.uipp << ' ' << r.fail_uipp << ' ' << sb << ' ' << c.bits << '\n';
                std::fflush(stdout);
            }
            if (out.is_open() && !out) throw std::runtime_error("cannot write " + a.text("out"));
            common(p, last_ctle);
        }
    } else if (kase == "eye") {
        const int prbs = static_cast<int>(a.whole("prbs", 7));
        const double from = a.number("from-ps"), to = a.number("to-ps");
        const size_t nbits = a.whole("bits", static_cast<size_t>(to / p.ui_ps) + 64);
        const int k = ctle_arg(a, p);
        EyeResult e = deterministic_eye(p, k, prbs, nbits, from, to);
        common(p, k);
        std::printf("eye_width_ui = %.4f\neye_centre_ps = %.3f\neye_crossings = %zu\n", e.width_ui, e.centre_ps,
                    e.crossings);
    } else if (kase == "margin") {
        const int prbs = static_cast<int>(a.whole("prbs", 7));
        const double from = a.number("from-ps"), to = a.number("to-ps");
        const size_t nbits = a.whole("bits", static_cast<size_t>(to / p.ui_ps) + 64);
        const std::string w = a.text("rot-lines");
        char* end = nullptr;
        errno = 0;
        const unsigned long long word = std::strtoull(w.c_str(), &end, 16);
        if (w.empty() || w[0] == '-' || *end || errno) throw cli::Usage("--rot-lines: a 64-bit word in hex, not '" + w + "'");
        int codes[4];
        for (int r = 0; r < 4; ++r) codes[r] = decode(static_cast<uint16_t>(word >> (16 * r)));
        const int k = ctle_arg(a, p);
        const SamplingMargin m = sampling_margin(p, k, codes, prbs, nbits, from, to);
        common(p, k);
        for (int s = 0; s < 4; ++s)
            std::printf("margin_left_ps_d%d = %.3f\nmargin_right_ps_d%d = %.3f\nmargin_instants_d%d = %zu\n"
                        "margin_phase_ps_d%d = %.3f\n", s, m.d[s].left_s * 1e12, s, m.d[s].right_s * 1e12, s,
                        m.d[s].instants, s, m.phase_ps[s]);
        std::printf("margin_left_ps = %.3f\nmargin_right_ps = %.3f\nmargin_left_of = %zu\nmargin_right_of = %zu\n"
                    "margin_ps = %.3f\n", m.worst.left_s * 1e12, m.worst.right_s * 1e12, m.worst.left_of,
                    m.worst.right_of, std::min(m.worst.left_s, m.worst.right_s) * 1e12);
        for (int r = 0; r < 4; ++r) std::printf("margin_code_r%d = %d\n", r, codes[r]);
        std::printf("margin_crossings = %zu\nsetup_ps = %.4f\nhold_ps = %.4f\n", m.crossings, p.setup_ps, p.hold_ps);
    } else if (kase == "scan") {
        const size_t nbits = a.whole("bits", 100000);
        const int k = ctle_arg(a, p);
        ScanResult s = bathtub(p, k, nbits, a.number("step-ps", 1), seed);
        double width = 0, min_ber = 1;
        const double step = a.number("step-ps", 1);
        for (const ScanPoint& q : s.points) {
            if (q.ber_est < 1e-12) width += step;
            min_ber = std::min(min_ber, q.ber_est);
        }
        if (a.has("out")) {
            std::ofstream f(a.text("out"));
            f << "# phase_ps bits errors ber_est  (linkmodel --case scan --bits " << nbits << " --seed " << seed
              << " --ctle " << k << ", parameters " << a.text("params") << ", corner " << p.corner << ", channel "
              << p.channel << "; cursor " << s.cursor_ps << " ps, eye centre "
              << s.centre_ps << " ps after the launch)\n";
            for (const ScanPoint& q : s.points) f << q.phase_ps << ' ' << q.bits << ' ' << q.errors << ' ' << q.ber_est << '\n';
            if (!f) throw std::runtime_error("cannot write " + a.text("out"));
        }
        common(p, k);
        std::printf("scan_bits_per_phase = %zu\nscan_width_ui_1e12 = %.4f\nscan_min_ber_est = %.3e\nscan_cursor_ps = %.2f\n"
                    "scan_centre_ps = %.2f\n", nbits, width / p.ui_ps, min_ber, s.cursor_ps, s.centre_ps);
    } else if (kase == "codescan") {
        CodeScanConfig sc;
        sc.ppm = a.number("ppm", 0);
        sc.prbs = static_cast<int>(a.whole("prbs", 7));
        if (sc.prbs != 7 && sc.prbs != 31) throw cli::Usage("--prbs: 7 or 31");
        sc.seed = seed;
        sc.bits = a.whole("bits", 100000);
        if (sc.bits == 0) throw cli::Usage("--bits: at least 1");
        sc.lock_max_us = a.number("max-us", 100);
        sc.reg_writes = regs;
        try {
            std::tie(sc.from, sc.to) = parse_offsets(a.text("offsets", "-16:15"));
        } catch (const std::runtime_error& e) {
            throw cli::Usage(std::string("--") + e.what());
        }
        CodeScanResult r = code_scan(p, sc);
        CodeSpan s = code_span(r.points);
        std::ofstream f;
        if (a.has("out")) {
            f.open(a.text("out"));
            f << "# offset code errors model_errors bits  (linkmodel --case codescan --ppm " << sc.ppm << " --prbs " << sc.prbs
              << " --bits " << sc.bits << " --seed " << seed << ", parameters " << a.text("params") << ", corner "
              << p.corner << ", channel " << p.channel << ", CTLE setting " << r.ctle << "; locked code " << r.loop_code << "; errors: the logic's checker, saturating at 65535; "
              << "model_errors: the model's own count; model, an estimate at rj_ps_rms " << rj_ps_rms(p)
              << " and noise_mv_rms " << p.at(r.ctle).noise_mv_rms << ")\n";
        }
        common(p, r.ctle);
        std::printf("ppm = %g\nprbs = %d\ncodescan_bits_per_offset = %llu\n", sc.ppm, sc.prbs,
                    static_cast<unsigned long long>(sc.bits));
        for (const CodeScanPoint& q : r.points) {
            std::printf("codescan_offset = %d code = %d errors = %u model_errors = %llu bits = %llu saturated = %d\n",
                        q.offset, q.code, q.logic_errors, static_cast<unsigned long long>(q.model_errors),
                        static_cast<unsigned long long>(q.bits), q.saturated);
            if (f.is_open())
                f << q.offset << ' ' << q.code << ' ' << q.logic_errors << ' ' << q.model_errors << ' ' << q.bits << '\n';
        }
        if (f.is_open() && !f) throw std::runtime_error("cannot write " + a.text("out"));
        std::printf("codescan_locked = %d\ncodescan_locked_code = %d\ncodescan_lock_us = %.3f\n", r.lock.locked,
                    r.loop_code, r.lock.lock_us);
        std::printf("codescan_span_codes = %d\ncodescan_span_ui = %.4f\n", s.codes, s.codes / 16.0);
        std::printf("codescan_span_lo = %d\ncodescan_span_hi = %d\n", s.lo, s.hi);
        std::printf("codescan_offset0_clean = %d\ncodescan_span_open = %d\ncodescan_locked_at_end = %d\n",
                    s.zero_clean, s.open_lo || s.open_hi, r.locked_at_end);
        std::printf("codescan_ctle = %d\ncodescan_ctle_changes = %ld\n", r.ctle, r.ctle_changes);
    } else if (kase == "adapt") {
        AdaptConfig ac;
        ac.ppm = a.number("ppm", 0);
        ac.prbs = static_cast<int>(a.whole("prbs", 31));
        if (ac.prbs != 7 && ac.prbs != 31) throw cli::Usage("--prbs: 7 or 31");
        ac.seed = seed;
        ac.max_us = a.number("max-us", 2000);
        ac.after_us = a.number("after-us", 20);
        if (!(ac.max_us > 0) || ac.after_us < 0) throw cli::Usage("--max-us > 0 and --after-us >= 0");
        if (a.has("ctle-reg")) {
            const std::vector<std::pair<unsigned, unsigned>> w = parse_regs("11=" + a.text("ctle-reg"));
            ac.ctle_reg = w[0].second;
        }
        ac.reg_writes = regs;
        const AdaptResult r = run_adapt(p, ac);
        common(p, r.ctle);
        std::printf("ppm = %g\nprbs = %d\nadapt_ctle_reg = 0x%04x\n", ac.ppm, ac.prbs, ac.ctle_reg);
        std::printf("adapt_first_locked = %d\nadapt_lock_us = %.3f\n", r.lock.locked, r.lock.lock_us);
        // the logic's words: 80 data bits, two ck250 edges (its 125 MHz word enable), as its registers count them
        std::printf("adapt_done = %d\nadapt_edges = %ld\nadapt_words = %ld\nadapt_us = %.3f\nadapt_lock_words = %ld\n"
                    "adapt_search_words = %ld\n", r.done, r.done_edges, r.done ? r.done_edges / 2 : -1L, r.done_us,
                    r.lock_edges / 2, r.done ? (r.done_edges - r.lock_edges) / 2 : -1L);
        std::printf("adapt_setting = %d\nadapt_model_setting = %d\nadapt_span_codes = %d\nadapt_state = 0x%04x\n", r.setting,
                    r.ctle, r.chosen_span, r.state);
        for (int k = 0; k < 4; ++k) std::printf("adapt_span_s%d = %d\n", k, r.span[k]);
        std::printf("code = %d\nloop_code = %d\nrot_lines = 0x%016llx\nlocked = %d\nctle_changes = %ld\n", r.code, r.loop_code,
                    static_cast<unsigned long long>(r.rot), r.locked, r.ctle_changes);
    } else {
        throw cli::Usage("unknown case '" + kase + "' (lock, drift, jtol, trial, eye, margin, scan, codescan, adapt)");
    }
    std::printf("run_s = %.2f\n", cpu());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "linkmodel: %s\nusage: linkmodel --params FILE --case lock|drift|jtol|trial|eye|margin|scan|codescan|adapt [options]\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "linkmodel: %s\n", e.what());
        return 1;
    }
}
