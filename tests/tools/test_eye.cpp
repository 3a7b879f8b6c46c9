// Tests of the eye width on synthetic NRZ waveforms with known crossing times (linear edges, so linear
// interpolation finds each crossing exactly), then of the eyewidth tool on a raw file that ngspice writes
// from PWL sources of the same waveform.
#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "bits.hpp"
#include "check.hpp"
#include "eye.hpp"

using check::fmt;

static const double ui = 100e-12, tr = 20e-12, dt = 1e-12;

struct Edge {
    double t_s;  // crossing of 0
    double from, to;
};

// jitter(n, rising): offset from k*ui of the n-th transition, in s.
using Jitter = std::function<double(size_t n, bool rising)>;

// NRZ at +-amp from `bits`, bit k in [k*ui, (k+1)*ui); each transition a linear edge of length tr centred
// on its crossing.
static std::vector<Edge> edges(const std::vector<int>& bits, const Jitter& jitter, double amp = 1.0) {
    std::vector<Edge> e;
    for (size_t k = 1; k < bits.size(); ++k)
        if (bits[k] != bits[k - 1]) {
            bool rising = bits[k] == 1;
            e.push_back({k * ui + jitter(e.size(), rising), rising ? -amp : amp, rising ? amp : -amp});
        }
    return e;
}

struct Wave {
    std::vector<double> t, v;
};

static Wave sample(const std::vector<int>& bits, const std::vector<Edge>& e, double amp = 1.0) {
    Wave w;
    double level = bits[0] ? amp : -amp;
    size_t next = 0;
    for (size_t i = 0; i * dt <= bits.size() * ui + dt / 2; ++i) {
        double t = i * dt;
        while (next < e.size() && t >= e[next].t_s + tr / 2) level = e[next++].to;
        double v = level;
        if (next < e.size() && t > e[next].t_s - tr / 2)
            v = e[next].from + (e[next].to - e[next].from) * (t - (e[next].t_s - tr / 2)) / tr;
        w.t.push_back(t);
        w.v.push_back(v);
    }
    return w;
}

static const std::vector<int> data = bits::prbs7(127);

static eye::Eye measure(const Jitter& j, double ui_s = ui) {
    Wave w = sample(data, edges(data, j));
    return eye::measure(w.t, w.v, ui_s, 0, data.size() * ui);
}

static std::string show(const eye::Eye& e) {
    return "width " + fmt(e.width_ui) + " UI, centre " + fmt(e.centre_s * 1e12) + " ps, " +
           std::to_string(e.crossings) + " crossings";
}

// Writes a PWL deck of the waveform, dp and dn around 2.35 V at +-0.2 V, and runs ngspice on it.
static void write_raw(const check::TempDir& dir, const std::vector<Edge>& e) {
    std::string p = "vdp dp 0 pwl(0 " + fmt(2.35 + e[0].from * 0.2), n = "vdn dn 0 pwl(0 " + fmt(2.35 - e[0].from * 0.2);
    for (const Edge& x : e)
        for (int side = -1; side <= 1; side += 2) {
            double t = x.t_s + side * tr / 2, v = 0.2 * (side < 0 ? x.from : x.to);
            char buf[96];
            std::snprintf(buf, sizeof buf, "\n+ %.6e %.6f", t, 2.35 + v);
            p += buf;
            std::snprintf(buf, sizeof buf, "\n+ %.6e %.6f", t, 2.35 - v);
            n += buf;
        }
    std::string deck = "* eyewidth test: differential NRZ from PWL sources\n" + p + ")\n" + n + ")\n" +
                       "vck ck 0 pulse(-1 1 27p 20p 20p 180p 400p)\n" +  // rising through 0 at 37 ps + k 400 ps
                       "rl dp dn 100\n.control\nset filetype=binary\ntran 1p " + fmt(data.size() * ui) +
                       "\nwrite eye.raw v(dp) v(dn) v(ck)\n.endc\n.end\n";
    check::ngspice(dir, "eye.sp", deck);
}

int main() {
    // Transition n early or late by the pattern +6, -4, +6, -4 ... ps.
    Jitter alternate = [](size_t n, bool) { return n % 2 ? -4e-12 : 6e-12; };
    size_t transitions = edges(data, alternate).size();

    check::test("alternating +6/-4 ps: 0.90 UI", [&](std::string& d) {
        eye::Eye e = measure(alternate);
        d = show(e) + " (" + std::to_string(transitions) + " transitions)";
        return check::near(e.width_ui, 0.90, 0.005) && check::near(e.centre_s, 51e-12, 0.5e-12) &&
               e.crossings == transitions;
    });
    check::test("worst pair early-then-late and late-then-early: same width", [&](std::string& d) {
        eye::Eye a = measure([](size_t n, bool) { return n == 10 ? -7e-12 : n == 11 ? 3e-12 : 0.0; });
        eye::Eye b = measure([](size_t n, bool) { return n == 10 ? 3e-12 : n == 11 ? -7e-12 : 0.0; });
        d = show(a) + " / " + show(b);
        return check::near(a.width_ui, 0.90, 0.005) && std::fabs(a.width_ui - b.width_ui) < 1e-9;
    });
    check::test("ui passed as 50 ps: 0.80, not the 100 ps answer", [&](std::string& d) {
        eye::Eye e100 = measure(alternate), e50 = measure(alternate, 50e-12);
        d = show(e50) + " vs " + fmt(e100.width_ui) + " at 100 ps";
        return check::near(e50.width_ui, 0.80, 0.005) && std::fabs(e50.width_ui - e100.width_ui) > 0.05;
    });
    check::test("rising edges 10 ps late only: 0.90", [&](std::string& d) {
        eye::Eye e = measure([](size_t, bool rising) { return rising ? 10e-12 : 0.0; });
        d = show(e);
        return check::near(e.width_ui, 0.90, 0.005);
    });
    check::test("falling edges 10 ps late only: 0.90", [&](std::string& d) {
        eye::Eye e = measure([](size_t, bool rising) { return rising ? 0.0 : 10e-12; });
        d = show(e);
        return check::near(e.width_ui, 0.90, 0.005);
    });
    check::test("vp and vn swapped (waveform negated): same eye", [&](std::string& d) {
        Wave w = sample(data, edges(data, alternate));
        for (double& v : w.v) v = -v;
        eye::Eye e = eye::measure(w.t, w.v, ui, 0, data.size() * ui);
        d = show(e);
        return check::near(e.width_ui, 0.90, 0.005) && e.crossings == transitions;
    });
    check::test("crossings exactly on samples count once", [&](std::string& d) {
        eye::Eye e = measure([](size_t, bool) { return 0.0; });
        d = show(e);
        return e.crossings == transitions && check::near(e.width_ui, 1.0, 1e-9);
    });
    check::test("window: an outlier before --from is left out", [&](std::string& d) {
        Jitter outlier = [&](size_t n, bool r) { return n == 5 ? -30e-12 : alternate(n, r); };
        std::vector<Edge> e = edges(data, outlier);
        Wave w = sample(data, e);
        eye::Eye all = eye::measure(w.t, w.v, ui, 0, data.size() * ui);
        eye::Eye after = eye::measure(w.t, w.v, ui, e[5].t_s + 1e-12, data.size() * ui);
        d = "whole run " + show(all) + "; after it " + show(after);
        return check::near(all.width_ui, 0.64, 0.005) && check::near(after.width_ui, 0.90, 0.005);
    });
    check::throws("a flat line has no eye", [] {
        std::vector<double> t{0, 1e-9, 2e-9}, v{0.3, 0.3, 0.3};
        eye::measure(t, v, ui, 0, 2e-9);
    });
    check::throws("a flat line at vth has no eye", [] {
        std::vector<double> t{0, 1e-9, 2e-9}, v{0, 0, 0};
        eye::measure(t, v, ui, 0, 2e-9);
    });
    check::throws("a single step (1 crossing) has no eye", [] {
        std::vector<double> t{0, 1e-9, 2e-9}, v{-1, 1, 1};
        eye::measure(t, v, ui, 0, 2e-9);
    });
    check::throws("ui 0 is refused", [&] { measure(alternate, 0.0); });

    // Sampling clock phase: a 2.5 GHz square clock rising at 437 ps + k 400 ps, falling 180 ps later.
    auto clock = [](double rise_s, double fall_after_s) {
        Wave w;
        for (double t = 0; t <= 8e-9; t += 0.5e-12) {
            double p = std::fmod(t - rise_s + 400e-12 * 100, 400e-12);
            w.t.push_back(t);
            w.v.push_back(p < fall_after_s ? 1.0 : -1.0);
        }
        return w;
    };
    check::test("clock phase: rising at 437 ps mod 400 folds to 37 ps, falling edges ignored", [&](std::string& d) {
        Wave w = clock(437e-12, 180e-12);
        double p = eye::clock_phase(w.t, w.v, ui, 0, 8e-9);
        d = fmt(p * 1e12) + " ps";
        return check::near(p, 37e-12, 0.3e-12);
    });
    check::test("clock phase: a 50 ps UI folds the same clock to 37 mod 50", [&](std::string& d) {
        Wave w = clock(437e-12, 180e-12);
        double p = eye::clock_phase(w.t, w.v, 50e-12, 0, 8e-9);
        d = fmt(p * 1e12) + " ps";
        return check::near(p, 37e-12, 0.3e-12);
    });
    check::test("clock phase: near the wrap (rising at 99 ps and 1 ps alternately) averages to 0", [&](std::string& d) {
        Wave w;
        for (double t = 0; t <= 8e-9; t += 0.5e-12) {
            double p = std::fmod(t, 800e-12);  // rises at 99 ps, falls at 300, rises at 501, falls at 700
            w.t.push_back(t);
            w.v.push_back((p >= 99e-12 && p < 300e-12) || (p >= 501e-12 && p < 700e-12) ? 1.0 : -1.0);
        }
        double p = eye::clock_phase(w.t, w.v, ui, 0, 8e-9);
        double wrapped = p > ui / 2 ? p - ui : p;
        d = fmt(p * 1e12) + " ps";
        return check::near(wrapped, 0, 0.3e-12);
    });
    check::throws("clock phase: rising crossings half a UI apart are refused", [&] {
        Wave w;
        for (double t = 0; t <= 8e-9; t += 0.5e-12) {
            double p = std::fmod(t, 800e-12);  // rises at 10 ps and at 460 ps: phases 10 and 60
            w.t.push_back(t);
            w.v.push_back((p >= 10e-12 && p < 300e-12) || (p >= 460e-12 && p < 700e-12) ? 1.0 : -1.0);
        }
        eye::clock_phase(w.t, w.v, ui, 0, 8e-9);
    });
    check::throws("clock phase: a flat clock is refused", [&] {
        std::vector<double> t{0, 1e-9, 2e-9}, v{1, 1, 1};
        eye::clock_phase(t, v, ui, 0, 2e-9);
    });
    check::test("sampling offset: clock 37 ps, centre 51 ps -> -14 ps (early)", [&](std::string& d) {
        double o = eye::sampling_offset(37e-12, 51e-12, ui);
        d = fmt(o * 1e12) + " ps";
        return check::near(o, -14e-12, 1e-15);
    });
    check::test("sampling offset: clock 51 ps, centre 37 ps -> +14 ps (late)", [&](std::string& d) {
        double o = eye::sampling_offset(51e-12, 37e-12, ui);
        d = fmt(o * 1e12) + " ps";
        return check::near(o, 14e-12, 1e-15);
    });
    check::test("sampling offset wraps: clock 95, centre 5 -> -10 ps; clock 5, centre 95 -> +10 ps", [&](std::string& d) {
        double a = eye::sampling_offset(95e-12, 5e-12, ui), b = eye::sampling_offset(5e-12, 95e-12, ui);
        d = fmt(a * 1e12) + " ps, " + fmt(b * 1e12) + " ps";
        return check::near(a, -10e-12, 1e-15) && check::near(b, 10e-12, 1e-15);
    });

    // The tool on an ngspice raw file of the alternating case.
    check::TempDir dir("eye");
    try {
        write_raw(dir, edges(data, alternate));
    } catch (const std::exception& e) {
        check::report(false, "ngspice writes the eye raw file", e.what());
        return check::finish();
    }
    std::string raw = "'" + (dir / "eye.raw") + "'", window = " --ui 100e-12 --from 0 --to 12.7e-9";
    std::vector<std::pair<std::string, std::string>> fails_later;
    check::test("eyewidth on ngspice PWL, differential", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "eyewidth", raw + " dp dn" + window);
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.out + r.err);
        return r.status == 0 && check::near(check::field(r.out, "eye_width_ui"), 0.90, 0.005) &&
               check::near(check::field(r.out, "eye_centre_ps"), 51, 1) &&
               check::field(r.out, "eye_crossings") == transitions;
    });
    check::test("eyewidth --clock: phase 37 ps, offset -14 ps against the 51 ps centre", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "eyewidth", raw + " dp dn" + window + " --clock ck");
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.out + r.err);
        return r.status == 0 && check::near(check::field(r.out, "clock_phase_ps"), 37, 0.5) &&
               check::near(check::field(r.out, "sampling_offset_ps"), -14, 1.5);
    });
    fails_later.push_back({"eyewidth --clock: missing clock vector", raw + " dp dn" + window + " --clock cx"});
    for (std::string form : {" dp" + window + " --vth 2.35", " dp 0" + window + " --vth 2.35",
                             " dp --vecn 0" + window + " --vth 2.35"})
        check::test("eyewidth single-ended:" + form, [&](std::string& d) {
            check::Run r = check::run_tool(dir, "eyewidth", raw + form);
            d = "exit " + std::to_string(r.status) + ", width " + fmt(check::field(r.out, "eye_width_ui"));
            return r.status == 0 && check::near(check::field(r.out, "eye_width_ui"), 0.90, 0.005);
        });
    // Each failure: non-zero exit, a message, and no figure printed.
    auto fails = [&](const std::string& name, const std::string& args, int status) {
        check::test(name, [&](std::string& d) {
            check::Run r = check::run_tool(dir, "eyewidth", args);
            d = "exit " + std::to_string(r.status) + ", " + r.err.substr(0, r.err.find('\n'));
            return r.status == status && !r.err.empty() && !check::has_field(r.out, "eye_width_ui");
        });
    };
    fails("eyewidth: missing vector", raw + " dp dx" + window, 1);
    for (const auto& f : fails_later) fails(f.first, f.second, 1);
    fails("eyewidth: missing file", "'" + (dir / "none.raw") + "' dp dn" + window, 1);
    std::string text = check::slurp(dir / "eye.raw");
    check::spit(dir / "cut.raw", text.substr(0, text.size() - 1000));
    fails("eyewidth: truncated raw", "'" + (dir / "cut.raw") + "' dp dn" + window, 1);
    fails("eyewidth: no crossing in the window", raw + " dp dn --ui 100e-12 --from 0 --to 50e-12", 1);
    fails("eyewidth: --ui missing", raw + " dp dn --from 0 --to 12.7e-9", 2);
    fails("eyewidth: a bad number", raw + " dp dn --ui 100p --from 0 --to 12.7e-9", 2);
    return check::finish();
}
