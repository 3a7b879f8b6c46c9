// Tests of pulsefit: a waveform built from a known pulse response by superposition over a PRBS7 stream
// (tools/prbspwl's PWL, read back at each bit) is fitted back to that response exactly; the sign follows
// the order of the two vectors (pulse_mv is printed to 6 digits: 0.3 V to 1 uV, the tolerance below); a nonlinear term of known size shows as a residual of that size; short,
// garbled, truncated and missing inputs fail.
// The raw files are written here in ngspice's ascii form (rawfile's reader takes them as it takes ngspice's
// own: tests/tools/test_rawfile.cpp), on a 1 ps grid, so that the fitter's linear interpolation is exact.
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "bits.hpp"
#include "check.hpp"

using check::fmt;

namespace {
const double ui = 10e-12, dt = 1e-12;  // 10 samples a unit interval keeps the case small
const int steps = 10, lead = 3, taps = 6;

// The known pulse: samples p[i] at t = lead ui + i dt (i < taps x steps), volts. Unequal values throughout
// (a main cursor of 0.3 V, a precursor and a two-sided tail), so that a shift, a reversal or a scale shows.
double known(int i) {
    double t = i * dt / ui;  // in unit intervals from the pulse's start
    return 0.3 * std::exp(-std::pow((t - 1.6) / 0.7, 2)) - 0.04 * std::exp(-std::pow((t - 3.2) / 0.9, 2)) +
           0.01 * std::sin(1.3 * t);
}

struct Case {
    std::vector<double> t, va, vb;
};

// v(t) = dc + sum_k b_k p(t - k ui) (+ nl x b_k b_{k-1} at the main cursor's unit interval, a nonlinear term),
// split as va = 1.0 + v and vb = 1.0 (a common mode the fit must not see).
// The nonlinear term is added at the offsets tau in [nl_from, nl_to] (in dt steps) only.
Case build(const std::vector<int>& bits, double dc, double nl, double t_end, int nl_from = 0, int nl_to = steps - 1) {
    Case c;
    const long n = static_cast<long>(std::llround(t_end / dt));
    for (long s = 0; s <= n; ++s) {
        double t = s * dt, v = dc;
        long k_now = static_cast<long>(std::floor(t / ui + 1e-9));
        int tau = static_cast<int>(s - k_now * steps);
        for (int j = lead; j < lead + taps; ++j) {
            long k = k_now - j;
            if (k < 0 || k >= static_cast<long>(bits.size())) continue;
            v += (bits[k] ? 1.0 : -1.0) * known((j - lead) * steps + tau);
        }
        long k1 = k_now - (lead + 1), k2 = k1 - 1;
        if (nl != 0 && k2 >= 0 && k1 < static_cast<long>(bits.size()) && tau >= nl_from && tau <= nl_to)
            v += nl * (bits[k1] ? 1.0 : -1.0) * (bits[k2] ? 1.0 : -1.0);
        c.t.push_back(t);
        c.va.push_back(1.0 + v);
        c.vb.push_back(1.0);
    }
    return c;
}

std::string ascii_raw(const Case& c) {
    std::ostringstream o;
    o << "Title: pulsefit test\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
      << "No. Points: " << c.t.size() << "\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\n"
      << "Values:\n";
    char buf[64];
    for (size_t i = 0; i < c.t.size(); ++i) {
        std::snprintf(buf, sizeof buf, "%zu\t%.17e\n", i, c.t[i]);
        o << buf;
        std::snprintf(buf, sizeof buf, "\t%.17e\n", c.va[i]);
        o << buf;
        std::snprintf(buf, sizeof buf, "\t%.17e\n", c.vb[i]);
        o << buf;
    }
    return o.str();
}

std::vector<double> array(const std::string& out, const std::string& name) {
    std::istringstream in(out);
    for (std::string line; std::getline(in, line);)
        if (line.rfind(name + " =", 0) == 0) {
            std::istringstream ls(line.substr(name.size() + 2));
            std::vector<double> v;
            for (double x; ls >> x;) v.push_back(x);
            return v;
        }
    return {};
}
}  // namespace

int main() {
    check::TempDir dir("pulsefit");
    const int nbits = 300;
    const double t_end = nbits * ui;
    // The stream: prbspwl's own PWL (10 ps bits, 4 ps ramps) and the same bits for the synthetic waveform.
    auto pwl = check::run_tool(dir, "prbspwl", "--bits 300 --ui 10e-12 --ramp 4e-12");
    check::spit(dir / "din.pwl", pwl.out);
    const std::vector<int> bits = bits::prbs7(nbits);
    const double dc = 0.012;
    check::spit(dir / "lin.raw", ascii_raw(build(bits, dc, 0, t_end - ui)));
    check::spit(dir / "nl.raw", ascii_raw(build(bits, dc, 0.02, t_end - ui)));
    check::spit(dir / "nl3.raw", ascii_raw(build(bits, dc, 0.02, t_end - ui, 6, 8)));
    const std::string opts = " --pwl " + dir / "din.pwl" + " --ui 10e-12 --from 20e-12 --to 2.9e-9 --lead 3 --taps 6";

    check::test("known response recovered exactly", [&](std::string& d) {
        auto r = check::run_tool(dir, "pulsefit", dir / "lin.raw" + " 'v(a)' 'v(b)'" + opts);
        std::vector<double> p = array(r.out, "pulse_mv");
        double worst = 0;
        for (int i = 0; i < taps * steps && i < static_cast<int>(p.size()); ++i)
            worst = std::max(worst, std::fabs(p[i] - 1e3 * known(i)));
        double t0 = check::field(r.out, "pulse_t0_ps"), dcm = check::field(r.out, "dc_mv");
        double rms = check::field(r.out, "pulse_fit_rms_mv"), pk = check::field(r.out, "pulse_peak_mv");
        d = "exit " + std::to_string(r.status) + ", " + std::to_string(p.size()) + " samples, worst error " +
            fmt(worst) + " mV, t0 " + fmt(t0) + " ps, dc " + fmt(dcm) + " mV, rms " + fmt(rms) + " mV, peak " + fmt(pk);
        return r.status == 0 && p.size() == size_t(taps * steps) && worst < 2e-3 && check::near(t0, 30, 1e-9) &&
               check::near(dcm, 12, 1e-6) && rms < 1e-6 && pk > 290 && pk < 310;
    });
    check::test("swapped vectors give the negated response", [&](std::string& d) {
        auto r = check::run_tool(dir, "pulsefit", dir / "lin.raw" + " 'v(b)' 'v(a)'" + opts);
        std::vector<double> p = array(r.out, "pulse_mv");
        double worst = 0;
        for (int i = 0; i < taps * steps && i < static_cast<int>(p.size()); ++i)
            worst = std::max(worst, std::fabs(p[i] + 1e3 * known(i)));
        double dcm = check::field(r.out, "dc_mv");
        d = "exit " + std::to_string(r.status) + ", worst error against -p " + fmt(worst) + " mV, dc " + fmt(dcm);
        return r.status == 0 && p.size() == size_t(taps * steps) && worst < 2e-3 && check::near(dcm, -12, 1e-6);
    });
    check::test("a nonlinear term of 20 mV shows as a residual of about 20 mV rms", [&](std::string& d) {
        // For PRBS7 (x^7 + x^6 + 1), b_k b_{k-1} = b_{k+6}: a shifted bit outside this fit's taps (3 .. 8
        // UIs back), so the term cannot be taken up by a tap and stays whole in the residual.
        auto r = check::run_tool(dir, "pulsefit", dir / "nl.raw" + " 'v(a)' 'v(b)'" + opts);
        double rms = check::field(r.out, "pulse_fit_rms_mv");
        d = "exit " + std::to_string(r.status) + ", rms " + fmt(rms) + " mV";
        return r.status == 0 && rms > 17 && rms < 23;
    });
    check::test("a nonlinear term at offsets 6 to 8 ps shows there and nowhere else", [&](std::string& d) {
        auto r = check::run_tool(dir, "pulsefit", dir / "nl3.raw" + " 'v(a)' 'v(b)'" + opts);
        double worst = check::field(r.out, "fit_rms_worst_mv"), at = check::field(r.out, "fit_rms_worst_ps");
        double best = check::field(r.out, "fit_rms_best_mv");
        std::vector<double> by = array(r.out, "fit_rms_offset_mv");
        bool shape = by.size() == size_t(steps);
        for (int k = 0; shape && k < steps; ++k) shape = (k >= 6 && k <= 8) ? by[k] > 17 : by[k] < 1;  // the shared dc carries the term's mean (0.2 mV) to every offset
        d = "exit " + std::to_string(r.status) + ", worst " + fmt(worst) + " mV at " + fmt(at) + " ps, best " + fmt(best) + " mV";
        return r.status == 0 && shape && at >= 6 && at <= 8 && worst > 17 && worst < 23 && best < 1;
    });
    check::test("too short a window for the taps fails", [&](std::string& d) {
        auto r = check::run_tool(dir, "pulsefit", dir / "lin.raw" + " 'v(a)' 'v(b)' --pwl " + dir / "din.pwl" +
                                      " --ui 10e-12 --from 20e-12 --to 150e-12 --lead 3 --taps 6");
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 1 && r.out.empty();
    });
    check::test("a garbled PWL (0.5 V at the reading point of bit 5) fails", [&](std::string& d) {
        std::string text = pwl.out;
        size_t at = text.find("\n", text.find("\n") + 1);  // after the second line
        text.insert(at + 1, "5.7e-11 1\n5.75e-11 0.5\n5.8e-11 1\n");  // 0.5 V at bit 5's reading point
        check::spit(dir / "bad.pwl", text);
        auto r = check::run_tool(dir, "pulsefit", dir / "lin.raw" + " 'v(a)' 'v(b)' --pwl " + dir / "bad.pwl" +
                                      " --ui 10e-12 --from 20e-12 --to 2.9e-9 --lead 3 --taps 6");
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 1 && r.out.empty();
    });
    check::test("a truncated raw file fails", [&](std::string& d) {
        std::string text = check::slurp(dir / "lin.raw");
        check::spit(dir / "cut.raw", text.substr(0, text.size() / 2));
        auto r = check::run_tool(dir, "pulsefit", dir / "cut.raw" + " 'v(a)' 'v(b)'" + opts);
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 1 && r.out.empty();
    });
    check::test("a window past the raw file's end fails", [&](std::string& d) {
        auto r = check::run_tool(dir, "pulsefit", dir / "lin.raw" + " 'v(a)' 'v(b)' --pwl " + dir / "din.pwl" +
                                      " --ui 10e-12 --from 20e-12 --to 5e-9 --lead 3 --taps 6");
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 1 && r.out.empty();
    });
    check::test("a missing vector fails", [&](std::string& d) {
        auto r = check::run_tool(dir, "pulsefit", dir / "lin.raw" + " 'v(a)' 'v(c)'" + opts);
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 1 && r.out.empty();
    });
    check::test("a missing PWL file fails", [&](std::string& d) {
        auto r = check::run_tool(dir, "pulsefit", dir / "lin.raw" + " 'v(a)' 'v(b)' --pwl " + dir / "none.pwl" +
                                      " --ui 10e-12 --from 20e-12 --to 2.9e-9 --lead 3 --taps 6");
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 1 && r.out.empty();
    });
    check::test("a missing option is a usage error", [&](std::string& d) {
        auto r = check::run_tool(dir, "pulsefit", dir / "lin.raw" + " 'v(a)' 'v(b)' --pwl " + dir / "din.pwl" +
                                      " --ui 10e-12 --from 20e-12 --to 2.9e-9 --taps 6");
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 2 && r.out.empty();
    });
    return check::finish();
}
