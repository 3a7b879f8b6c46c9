// Tests of crossings on rawdump-style files (time, p, n a line) that the test writes with known crossing
// times: a 2.5 GHz sine against copies moved by a known time (on other time points), with two crossings
// gone, inverted; piecewise-linear pairs whose crossings fall at set times (linear interpolation finds them
// exactly), for the direction rule, the worst difference taken in either order and a crossing of B taken
// once; one pair through ngspice and rawdump; then damaged or missing files and bad arguments, which fail.
#include <cmath>
#include <cstdio>
#include <string>
#include <utility>
#include <vector>

#include "check.hpp"

using check::fmt;

namespace {

// 0.2 V sin(2 pi 2.5 GHz (t - 37 ps - shift)) (rising through 0 at 37 ps + shift + k 400 ps, falling 200 ps
// later: 20 crossings in 4 ns), sampled every step_s, split as p = v / 2, n = -v / 2; held at +0.2 V over
// [flat_from, flat_to] when that is not empty; negated when `invert`.
void sine(const std::string& path, double shift_s, double step_s, double flat_from = 1, double flat_to = 0,
          bool invert = false) {
    std::string text;
    char buf[96];
    const int n = static_cast<int>(4e-9 / step_s);
    for (int k = 0; k <= n; ++k) {
        const double t = k * step_s;
        double v = 0.2 * std::sin(2 * M_PI * 2.5e9 * (t - 37e-12 - shift_s));
        if (flat_from <= t && t <= flat_to) v = 0.2;
        if (invert) v = -v;
        std::snprintf(buf, sizeof buf, "%.15e %.9e %.9e\n", t, v / 2, -v / 2);
        text += buf;
    }
    check::spit(path, text);
}

// A pair through the points (t_ps, v) given, p = v / 2, n = -v / 2.
void pwl(const std::string& path, const std::vector<std::pair<double, double>>& points) {
    std::string text;
    char buf[96];
    for (const auto& [t_ps, v] : points) {
        std::snprintf(buf, sizeof buf, "%.15e %.9e %.9e\n", t_ps * 1e-12, v / 2, -v / 2);
        text += buf;
    }
    check::spit(path, text);
}

std::string q(const std::string& path) { return "'" + path + "'"; }

std::string figures(const check::Run& r) {
    return "exit " + std::to_string(r.status) + ": " + check::oneline(r.out.empty() ? r.err : r.out);
}

// The six figures of one run, with tolerance tol_ps on the three times.
bool expect(const check::Run& r, size_t a, size_t b, size_t unmatched, double max_ps, double mean_ps, double rms_ps,
            double tol_ps) {
    using check::field;
    using check::near;
    return r.status == 0 && field(r.out, "crossings_a") == a && field(r.out, "crossings_b") == b &&
           field(r.out, "unmatched") == unmatched && near(field(r.out, "max_abs_dt_ps"), max_ps, tol_ps) &&
           near(field(r.out, "mean_dt_ps"), mean_ps, tol_ps) && near(field(r.out, "rms_dt_ps"), rms_ps, tol_ps);
}

// A run that must fail with `status` and print no figure.
bool fails(const check::Run& r, int status) { return r.status == status && r.out.empty() && !r.err.empty(); }

}  // namespace

int main() {
    check::TempDir dir("crossings");
    const std::string a = dir / "a.txt", b = dir / "b.txt", c = dir / "c.txt";
    sine(a, 0.0, 0.5e-12);
    sine(b, 0.3e-12, 0.37e-12);                      // 0.3 ps later, other time points
    sine(c, 0.0, 0.5e-12, 1.287e-9, 1.687e-9);       // falling at 1437 ps and rising at 1637 ps gone
    sine(dir / "late25.txt", 25e-12, 0.37e-12);      // 25 ps later
    sine(dir / "inv.txt", 10e-12, 0.37e-12, 1, 0, true);  // inverted, 10 ps later

    // The 0.01 ps tolerance is the linear interpolation's error on 0.5 ps points, far below a factor of 2
    // or a sign.
    check::test("sine 0.3 ps later on other time points: max, mean and rms +0.3 ps, 20 and 20 crossings",
                [&](std::string& d) {
                    check::Run r = check::run_tool(dir, "crossings", q(a) + " " + q(b));
                    d = figures(r);
                    return expect(r, 20, 20, 0, 0.3, 0.3, 0.3, 0.01);
                });
    check::test("sine 0.3 ps later: nothing unmatched", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "crossings", q(a) + " " + q(b));
        d = figures(r);
        return r.status == 0 && check::field(r.out, "unmatched") == 0;
    });
    check::test("the same files swapped (B 0.3 ps earlier): mean -0.3 ps, max |dt| +0.3 ps", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "crossings", q(b) + " " + q(a));
        d = figures(r);
        return expect(r, 20, 20, 0, 0.3, -0.3, 0.3, 0.01);
    });
    check::test("two crossings of B gone: 2 unmatched, the other 18 at 0 ps", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "crossings", q(a) + " " + q(c));
        d = figures(r);
        return expect(r, 20, 18, 2, 0.0, 0.0, 0.0, 0.01);
    });
    check::test("two crossings of A gone (files swapped): 2 unmatched, counted on B's side", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "crossings", q(c) + " " + q(a));
        d = figures(r);
        return expect(r, 18, 20, 2, 0.0, 0.0, 0.0, 0.01);
    });
    check::test("B 25 ps later, default --match-ps (30): every crossing matched at +25 ps", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "crossings", q(a) + " " + q(dir / "late25.txt"));
        d = figures(r);
        return expect(r, 20, 20, 0, 25.0, 25.0, 25.0, 0.01);
    });
    check::test("B 25 ps later, --match-ps 20: nothing matches, exit 1, no figure", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "crossings", q(a) + " " + q(dir / "late25.txt") + " --match-ps 20");
        d = figures(r);
        return fails(r, 1);
    });
    check::test("B inverted and 10 ps later: no crossing of the same direction within 30 ps, exit 1",
                [&](std::string& d) {
                    check::Run r = check::run_tool(dir, "crossings", q(a) + " " + q(dir / "inv.txt"));
                    d = figures(r);
                    return fails(r, 1);
                });

    // A rises at 1000 ps; B rises at 980, falls at 1002 and rises at 1015 ps: the falling one is nearest,
    // the rising one at 1015 ps the nearest of the same direction.
    pwl(dir / "rise.txt", {{0, -1}, {999, -1}, {1001, 1}, {3000, 1}});
    pwl(dir / "three.txt", {{0, -1}, {979, -1}, {981, 1}, {1001, 1}, {1003, -1}, {1014, -1}, {1016, 1}, {3000, 1}});
    check::test("nearest crossing of B of the other direction is passed over: +15 ps, 2 of B unmatched",
                [&](std::string& d) {
                    check::Run r = check::run_tool(dir, "crossings", q(dir / "rise.txt") + " " + q(dir / "three.txt"));
                    d = figures(r);
                    return expect(r, 1, 3, 2, 15.0, 15.0, 15.0, 1e-4);
                });
    // A rises at 1000 and falls at 2000 ps; B's differences +2 then -5 ps, and -5 then +2 ps: the worst is
    // last in one and first in the other; mean -1.5 ps, rms sqrt(14.5) = 3.8079 ps.
    pwl(dir / "pulse.txt", {{0, -1}, {999, -1}, {1001, 1}, {1999, 1}, {2001, -1}, {3000, -1}});
    pwl(dir / "worst_last.txt", {{0, -1}, {1001, -1}, {1003, 1}, {1994, 1}, {1996, -1}, {3000, -1}});
    pwl(dir / "worst_first.txt", {{0, -1}, {994, -1}, {996, 1}, {2001, 1}, {2003, -1}, {3000, -1}});
    for (const char* name : {"worst_last", "worst_first"})
        check::test(std::string("differences ") + (name[6] == 'l' ? "+2, -5" : "-5, +2") +
                        " ps: max |dt| 5 ps, mean -1.5 ps, rms 3.8079 ps",
                    [&](std::string& d) {
                        const std::string b_file = dir / (std::string(name) + ".txt");
                        check::Run r = check::run_tool(dir, "crossings", q(dir / "pulse.txt") + " " + q(b_file));
                        d = figures(r);
                        return expect(r, 2, 2, 0, 5.0, -1.5, std::sqrt(14.5), 1e-4);
                    });
    // A rises at 1000, falls at 1010, rises at 1020 ps; B rises once, at 1015 ps: A's first rising crossing
    // takes it (+15 ps); the second finds it taken and is unmatched, and so is the falling one.
    pwl(dir / "glitch.txt", {{0, -1}, {999, -1}, {1001, 1}, {1009, 1}, {1011, -1}, {1019, -1}, {1021, 1}, {2000, 1}});
    pwl(dir / "once.txt", {{0, -1}, {1014, -1}, {1016, 1}, {2000, 1}});
    check::test("a crossing of B is taken once: +15 ps, A's other two unmatched", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "crossings", q(dir / "glitch.txt") + " " + q(dir / "once.txt"));
        d = figures(r);
        return expect(r, 3, 1, 2, 15.0, 15.0, 15.0, 1e-4);
    });

    // Through the files' real source: two pairs of PWL sources, the second moved 5 ps later, dumped by rawdump.
    check::test("ngspice and rawdump: a pair 5 ps later gives +5 ps on every crossing", [&](std::string& d) {
        std::string p1 = "v1p p1 0 pwl(0 0.5", n1 = "v1n n1 0 pwl(0 0.7", p2 = "v2p p2 0 pwl(0 0.5",
                    n2 = "v2n n2 0 pwl(0 0.7";
        char buf[96];
        for (int k = 1; k <= 8; ++k) {  // a 20 ps edge centred on k x 100 ps, alternately up and down
            const double lo = k % 2 ? 0.5 : 0.7, hi = k % 2 ? 0.7 : 0.5, t0 = k * 100e-12 - 10e-12;
            std::snprintf(buf, sizeof buf, " %.6e %.3f %.6e %.3f", t0, lo, t0 + 20e-12, hi);
            p1 += buf;
            std::snprintf(buf, sizeof buf, " %.6e %.3f %.6e %.3f", t0 + 5e-12, lo, t0 + 25e-12, hi);
            p2 += buf;
            std::snprintf(buf, sizeof buf, " %.6e %.3f %.6e %.3f", t0, hi, t0 + 20e-12, lo);
            n1 += buf;
            std::snprintf(buf, sizeof buf, " %.6e %.3f %.6e %.3f", t0 + 5e-12, hi, t0 + 25e-12, lo);
            n2 += buf;
        }
        check::ngspice(dir, "pair.sp",
                       "* crossings test: two differential pairs, the second 5 ps later\n" + p1 + ")\n" + n1 + ")\n" +
                           p2 + ")\n" + n2 + ")\nr1 p1 n1 1k\nr2 p2 n2 1k\n.control\ntran 1p 1n\n"
                           "write pair.raw v(p1) v(n1) v(p2) v(n2)\n.endc\n.end\n");
        const std::string raw = q(dir / "pair.raw");
        for (const char* which : {"1", "2"}) {
            check::Run r = check::run_tool(dir, "rawdump", raw + " p" + which + " n" + which);
            if (r.status != 0) throw std::runtime_error("rawdump failed: " + check::oneline(r.err));
            check::spit(dir / (std::string("pair") + which + ".txt"), r.out);
        }
        check::Run r = check::run_tool(dir, "crossings", q(dir / "pair1.txt") + " " + q(dir / "pair2.txt"));
        d = figures(r);
        return expect(r, 8, 8, 0, 5.0, 5.0, 5.0, 0.01);
    });

    // Damaged and missing inputs, bad arguments.
    check::spit(dir / "short_line.txt", "0 0 0\n1e-12 0.1\n");
    check::spit(dir / "word.txt", "0 -0.1 0.1\n1e-12 0.1 x\n2e-12 0.1 -0.1\n");
    check::spit(dir / "four.txt", "0 -0.1 0.1 0\n1e-12 0.1 -0.1 0\n");
    check::spit(dir / "back.txt", "0 -0.1 0.1\n2e-12 0.1 -0.1\n1e-12 -0.1 0.1\n");
    check::spit(dir / "same_t.txt", "0 -0.1 0.1\n1e-12 0.1 -0.1\n1e-12 -0.1 0.1\n");
    check::spit(dir / "blank.txt", "0 -0.1 0.1\n\n1e-12 0.1 -0.1\n");
    check::spit(dir / "one.txt", "0 -0.1 0.1\n");
    check::spit(dir / "empty.txt", "");
    check::spit(dir / "flat.txt", "0 0.1 -0.1\n1e-12 0.1 -0.1\n2e-12 0.2 -0.2\n");
    check::spit(dir / "nan.txt", "0 -0.1 0.1\n1e-12 nan -0.1\n2e-12 0.1 -0.1\n");
    const std::vector<std::pair<std::string, std::string>> bad{
        {"short_line", "a line of two numbers"},    {"word", "a word that is not a number"},
        {"four", "lines of four numbers"},          {"back", "a time going back"},
        {"same_t", "a time repeated"},              {"blank", "a blank line"},
        {"one", "a single point"},                  {"empty", "an empty file"},
        {"flat", "no crossing"},                    {"nan", "a value that is not finite"},
        {"none", "a missing file"}};
    for (const auto& file : bad) {
        check::test("B with " + file.second + ": exit 1, no figure", [&](std::string& d) {
            check::Run r = check::run_tool(dir, "crossings", q(a) + " " + q(dir / (file.first + ".txt")));
            d = figures(r);
            return fails(r, 1);
        });
    }
    check::test("A missing: exit 1, no figure", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "crossings", q(dir / "none.txt") + " " + q(a));
        d = figures(r);
        return fails(r, 1);
    });
    const std::vector<std::pair<std::string, std::string>> usage{
        {q(a), "one file"},
        {q(a) + " " + q(b) + " " + q(c), "three files"},
        {q(a) + " " + q(b) + " --match-ps", "--match-ps without a value"},
        {q(a) + " " + q(b) + " --match-ps 30p", "--match-ps 30p (not a plain number)"},
        {q(a) + " " + q(b) + " --match-ps -5", "a negative --match-ps"},
        {q(a) + " " + q(b) + " --match 30", "an unknown option"}};
    for (const auto& args : usage) {
        check::test("usage error, " + args.second + ": exit 2, no figure", [&](std::string& d) {
            check::Run r = check::run_tool(dir, "crossings", args.first);
            d = figures(r);
            return fails(r, 2);
        });
    }
    return check::finish();
}
