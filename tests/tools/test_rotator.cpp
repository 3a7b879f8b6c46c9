// Tests of the rotator's measurers: linearity (steps, monotonicity, INL) on tables with known answers worked
// out below, the table reader and the inl tool on good, truncated and garbled tables, the phase table on
// synthetic crossings (unwrapping across the period), the divider edge check, and rottable on a raw file that
// ngspice writes from ideal sources (a clock whose phase moves 6.25 ps a period against the reference).
#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "rotator.hpp"

using check::fmt;

static const double T = 400, step = T / 64;

// The ideal table p[c] = 30 + c x 6.25 ps, with `bumps` (code, ps) added.
static std::vector<double> ramp(const std::vector<std::pair<int, double>>& bumps = {}) {
    std::vector<double> p;
    for (int c = 0; c < 64; ++c) p.push_back(30 + c * step);
    for (auto [c, d] : bumps) p[c] += d;
    return p;
}

static std::string show(const rot::Linearity& l) {
    return "monotonic " + std::to_string(l.monotonic) + ", max step " + fmt(l.max_step) + " at " +
           std::to_string(l.max_step_at) + ", min step " + fmt(l.min_step) + ", dnl " + fmt(l.dnl) + ", inl " +
           fmt(l.inl) + " (" + fmt(l.inl_signed) + " at " + std::to_string(l.inl_at) + ")";
}

static const double tol = 1e-9;

static void linearity_cases() {
    check::test("ideal 6.25 ps ramp: 64 monotonic, every step 6.25, INL 0", [](std::string& d) {
        rot::Linearity l = rot::linearity(ramp(), T);
        d = show(l);
        return l.monotonic == 64 && check::near(l.max_step, 6.25, tol) && check::near(l.min_step, 6.25, tol) &&
               check::near(l.inl, 0, tol) && check::near(l.dnl, 0, tol) && check::near(l.span, 393.75, tol);
    });
    // +3 ps at code 20: steps 19 -> 20 is 9.25, 20 -> 21 is 3.25; e - mean is 3 - 3/64 at code 20.
    check::test("one bump of +3 ps at code 20: max 9.25 at 19, min 3.25, INL 2.953125", [](std::string& d) {
        rot::Linearity l = rot::linearity(ramp({{20, 3}}), T);
        d = show(l);
        return l.monotonic == 64 && check::near(l.max_step, 9.25, tol) && l.max_step_at == 19 &&
               check::near(l.min_step, 3.25, tol) && check::near(l.dnl, 3, tol) &&
               check::near(l.inl, 3 - 3.0 / 64, tol) && l.inl_at == 20 && l.inl_signed > 0;
    });
    // Codes 10 and 11 swapped: steps 9 -> 10 = 12.5, 10 -> 11 = -6.25, 11 -> 12 = 12.5; e = +6.25 at 10 and
    // -6.25 at 11, mean 0: INL 6.25, the first of the two (10) reported.
    check::test("codes 10 and 11 swapped: 63 monotonic, max 12.5, min -6.25, INL 6.25", [](std::string& d) {
        rot::Linearity l = rot::linearity(ramp({{10, step}, {11, -step}}), T);
        d = show(l);
        return l.monotonic == 63 && check::near(l.max_step, 12.5, tol) && l.max_step_at == 9 &&
               check::near(l.min_step, -6.25, tol) && check::near(l.inl, 6.25, tol) && l.inl_at == 10 &&
               check::near(l.dnl, 12.5, tol);
    });
    // Code 30's rise and fall exchanged (fall = rise + 200 ps): p[30] is 200 ps late. Steps 29 -> 30 = 206.25,
    // 30 -> 31 = -193.75; e - mean = 200 - 200/64 = 196.875 at code 30.
    check::test("rise and fall exchanged at code 30: 63 monotonic, max 206.25, INL 196.875", [](std::string& d) {
        rot::Linearity l = rot::linearity(ramp({{30, 200}}), T);
        d = show(l);
        return l.monotonic == 63 && check::near(l.max_step, 206.25, tol) && l.max_step_at == 29 &&
               check::near(l.min_step, -193.75, tol) && check::near(l.inl, 200 - 200.0 / 64, tol) && l.inl_at == 30;
    });
    // The wrap: code 63 late by 4 ps: 62 -> 63 is 10.25, and the wrap 63 -> 0 (+400) is 2.25.
    check::test("wrap step counted: code 63 4 ps late gives the smallest step 2.25 at the wrap", [](std::string& d) {
        rot::Linearity l = rot::linearity(ramp({{63, 4}}), T);
        d = show(l);
        return l.monotonic == 64 && check::near(l.min_step, 2.25, tol) && check::near(l.max_step, 10.25, tol) &&
               l.max_step_at == 62;
    });
    // Code 0 late by 10 ps: 0 -> 1 is -3.75, and the wrap 63 -> 0 is 16.25 (the largest, at 63).
    check::test("wrap step largest: code 0 10 ps late, max 16.25 at the wrap, 63 monotonic", [](std::string& d) {
        rot::Linearity l = rot::linearity(ramp({{0, 10}}), T);
        d = show(l);
        return l.monotonic == 63 && check::near(l.max_step, 16.25, tol) && l.max_step_at == 63 &&
               check::near(l.min_step, -3.75, tol);
    });
    // Largest step early, then late: +2 at 5 and +1 at 50 (steps 8.25 at 4, 7.25 at 49), and the reverse.
    check::test("largest step early (+2 at 5, +1 at 50): 8.25 at 4", [](std::string& d) {
        rot::Linearity l = rot::linearity(ramp({{5, 2}, {50, 1}}), T);
        d = show(l);
        return check::near(l.max_step, 8.25, tol) && l.max_step_at == 4 && check::near(l.min_step, 4.25, tol);
    });
    check::test("largest step late (+1 at 5, +2 at 50): 8.25 at 49", [](std::string& d) {
        rot::Linearity l = rot::linearity(ramp({{5, 1}, {50, 2}}), T);
        d = show(l);
        return check::near(l.max_step, 8.25, tol) && l.max_step_at == 49 && check::near(l.min_step, 4.25, tol);
    });
    // Largest INL positive, then negative: +3 at 10, -2 at 40: mean 1/64, INL 3 - 1/64 at 10 (positive);
    // +2 at 10, -3 at 40: mean -1/64, INL |-3 + 1/64| at 40 (negative).
    check::test("largest INL positive (+3 at 10, -2 at 40): 2.984375 at 10", [](std::string& d) {
        rot::Linearity l = rot::linearity(ramp({{10, 3}, {40, -2}}), T);
        d = show(l);
        return check::near(l.inl, 3 - 1.0 / 64, tol) && l.inl_at == 10 && l.inl_signed > 0;
    });
    check::test("largest INL negative (+2 at 10, -3 at 40): 2.984375 at 40", [](std::string& d) {
        rot::Linearity l = rot::linearity(ramp({{10, 2}, {40, -3}}), T);
        d = show(l);
        return check::near(l.inl, 3 - 1.0 / 64, tol) && l.inl_at == 40 && l.inl_signed < 0;
    });
    check::throws("linearity of one code", [] { rot::linearity({1.0}, T); });
    check::throws("linearity with a NaN", [] { rot::linearity(ramp({{7, std::nan("")}}), T); });
}

static std::string table_text(const std::vector<double>& p) {
    std::string s = "# test table\n";
    for (int c = 0; c < static_cast<int>(p.size()); ++c) s += std::to_string(c) + " " + fmt(p[c]) + " " + fmt(p[c] + 200) + "\n";
    return s;
}

static void inl_tool_cases() {
    check::TempDir dir("rotator-inl");
    check::spit(dir / "bump.txt", table_text(ramp({{20, 3}})));
    check::test("inl tool, bump at 20: prints 64, 9.25, 3.25, 2.953125", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "inl", "'" + dir / "bump.txt" + "'");
        d = check::oneline(r.out + r.err);
        return r.status == 0 && check::field(r.out, "monotonic_steps") == 64 &&
               check::near(check::field(r.out, "max_step_ps"), 9.25, 1e-3) &&
               check::near(check::field(r.out, "min_step_ps"), 3.25, 1e-3) &&
               check::near(check::field(r.out, "inl_ps"), 2.953125, 1e-3);
    });
    check::test("inl tool, fall column (rise + 200): the same steps", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "inl", "'" + dir / "bump.txt" + "' --column fall");
        d = check::oneline(r.out + r.err);
        return r.status == 0 && check::near(check::field(r.out, "max_step_ps"), 9.25, 1e-3) &&
               check::near(check::field(r.out, "inl_ps"), 2.953125, 1e-3);
    });
    // Broken tables: each must exit 1 and print no figure.
    std::string good = table_text(ramp());
    std::string truncated = good.substr(0, good.rfind("63 "));
    std::string half_line = good.substr(0, good.rfind('\n', good.size() - 2)) + "\n63 423.75\n";
    std::string garbled = good;
    garbled.replace(garbled.find("\n5 ") + 3, 2, "6x");
    std::string swapped = good;
    size_t a = swapped.find("\n10 "), b = swapped.find("\n11 "), e = swapped.find("\n12 ");
    swapped = swapped.substr(0, a) + swapped.substr(b, e - b) + swapped.substr(a, b - a) + swapped.substr(e);
    std::string extra = good + "64 430 630\n";
    const std::vector<std::pair<std::string, std::string>> bad = {
        {"truncated (63 codes)", truncated}, {"last line short", half_line}, {"garbled number", garbled},
        {"codes out of order", swapped}, {"extra code", extra}, {"empty", ""}};
    for (const auto& [name, text] : bad) {
        check::spit(dir / "bad.txt", text);
        check::test("inl tool fails on a table: " + name, [&](std::string& d) {
            check::Run r = check::run_tool(dir, "inl", "'" + dir / "bad.txt" + "'");
            d = "status " + std::to_string(r.status) + ": " + check::oneline(r.err);
            return r.status == 1 && r.out.empty();
        });
    }
    check::test("inl tool fails on a missing table", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "inl", "'" + dir / "none.txt" + "'");
        d = "status " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 1 && r.out.empty();
    });
}

// Crossings of a clock with rising edges at ref + phase (and falling 200 ps later), one per 400 ps window.
static void phase_table_cases() {
    const double ps = 1e-12;
    std::vector<double> ref;
    for (int k = 0; k < 80; ++k) ref.push_back(k * 400 * ps);
    // Clock period k rises at 790 + k x 406.25 ps: its phase against the reference is (390 + 6.25 k) mod 400,
    // which wraps past 400 at k = 2; it falls 200 ps later. Code c's window holds period k = c:
    // [rise - 100, rise + 300) ps, one rising and one falling crossing.
    std::vector<wave::Crossing> ck;
    std::vector<rot::Window> w;
    for (int c = 0; c < 64; ++c) {
        double rise = (790 + c * 406.25) * ps;
        ck.push_back({rise, true});
        ck.push_back({rise + 200 * ps, false});
        w.push_back({c, rise - 100 * ps, rise + 300 * ps});
    }
    check::test("phase table unwraps across the period: 390, 396.25, 402.5 .. 783.75", [&](std::string& d) {
        std::vector<rot::Phase> p = rot::phase_table(ref, ck, w, 400 * ps);
        d = "rise " + fmt(p[0].rise_s / ps) + ", " + fmt(p[1].rise_s / ps) + ", " + fmt(p[2].rise_s / ps) + " .. " +
            fmt(p[63].rise_s / ps) + "; fall[0] " + fmt(p[0].fall_s / ps);
        bool ok = p.size() == 64;
        for (int c = 0; c < 64 && ok; ++c)
            ok = check::near(p[c].rise_s / ps, 390 + c * 6.25, 1e-6) && check::near(p[c].fall_s / ps, 190 + c * 6.25, 1e-6);
        return ok;
    });
    // Two crossings in one window at 399.5 and 400.5 ps after the reference: the mean is 400 (or 0), never 200.
    check::test("a window's phases near the period are not split (399.5 and 0.5 -> 0)", [&](std::string& d) {
        std::vector<wave::Crossing> c2 = {{399.5 * ps + 400 * ps, true}, {0.5 * ps + 1200 * ps, true},
                                          {600 * ps, false}, {1400 * ps, false}};
        std::vector<rot::Phase> p = rot::phase_table(ref, c2, {{0, 500 * ps, 1500 * ps}}, 400 * ps);
        d = "rise " + fmt(p[0].rise_s / ps) + ", spread " + fmt(p[0].spread_s / ps);
        return check::near(std::fmod(p[0].rise_s / ps + 400, 400), 0, 1e-6) && check::near(p[0].spread_s / ps, 1, 1e-6);
    });
    check::throws("phase table: a window with no falling crossing", [&] {
        std::vector<wave::Crossing> c3 = {{430 * ps, true}};
        rot::phase_table(ref, c3, {{0, 400 * ps, 800 * ps}}, 400 * ps);
    });
    check::throws("phase table: a crossing before the first reference crossing", [&] {
        std::vector<double> late = {1000 * ps};
        rot::phase_table(late, ck, {w[0]}, 400 * ps);
    });
}

static void edge_cases() {
    const double P = 800e-12;
    std::vector<double> clean;
    for (int k = 0; k < 20; ++k) clean.push_back(1e-9 + k * P);
    const double from = 0.5e-9, to = 1e-9 + 19 * P + 0.3e-9;
    check::test("edges: a clean 800 ps clock has no bad period", [&](std::string& d) {
        rot::Edges e = rot::check_edges(clean, from, to, P, 100e-12);
        d = std::to_string(e.edges) + " edges, " + std::to_string(e.bad) + " bad";
        return e.edges == 20 && e.bad == 0 && check::near(e.shortest_s, P, 1e-15) && check::near(e.longest_s, P, 1e-15);
    });
    check::test("edges: one missed edge is one bad period (1600 ps)", [&](std::string& d) {
        std::vector<double> t = clean;
        t.erase(t.begin() + 7);
        rot::Edges e = rot::check_edges(t, from, to, P, 100e-12);
        d = std::to_string(e.edges) + " edges, " + std::to_string(e.bad) + " bad, longest " + fmt(e.longest_s);
        return e.edges == 19 && e.bad == 1 && check::near(e.longest_s, 2 * P, 1e-15);
    });
    check::test("edges: a runt (an extra edge mid-period) is two bad periods", [&](std::string& d) {
        std::vector<double> t = clean;
        t.insert(t.begin() + 8, clean[7] + P / 2);
        rot::Edges e = rot::check_edges(t, from, to, P, 100e-12);
        d = std::to_string(e.edges) + " edges, " + std::to_string(e.bad) + " bad";
        return e.edges == 21 && e.bad == 2;
    });
    // div5: a lost cks edge makes one 4000 ps period 4800 ps (20 %): bad at the 100 ps tolerance; code steps
    // that move every period by 6.25 ps (806.25 ps) are not.
    check::test("edges: a divide-by-5 period 800 ps long is bad; 6.25 ps longer periods are not", [&](std::string& d) {
        std::vector<double> t5 = {1e-9, 5e-9, 9.8e-9, 13.8e-9}, slow;
        for (int k = 0; k < 20; ++k) slow.push_back(1e-9 + k * (P + 6.25e-12));
        rot::Edges e5 = rot::check_edges(t5, 0.5e-9, 14e-9, 4e-9, 100e-12);
        rot::Edges es = rot::check_edges(slow, 0.5e-9, slow.back() + 0.1e-9, P, 100e-12);
        d = "div5: " + std::to_string(e5.bad) + " bad; stepping: " + std::to_string(es.bad) + " bad";
        return e5.bad == 1 && es.bad == 0;
    });
    check::test("edges: a clock that stops is one bad end gap; one with no edge is one bad period", [&](std::string& d) {
        std::vector<double> t(clean.begin(), clean.begin() + 10);
        rot::Edges e = rot::check_edges(t, from, to, P, 100e-12), none = rot::check_edges({}, from, to, P, 100e-12);
        d = "stopped: " + std::to_string(e.bad) + " bad; none: " + std::to_string(none.bad) + " bad";
        return e.bad == 1 && none.bad == 1 && none.edges == 0;
    });
}

// ngspice writes the raw: ph0p rises through 0 at k x 400 ps (k >= 1); ck0p rises at 30 + k x 406.25 ps and
// falls 203.125 ps later, so against the reference its phase is (30 + 6.25 k) mod 400. Code c's window holds
// clock period k = c + 1: the table must be 36.25 + 6.25 c (rise) and 239.375 + 6.25 c (fall). The last
// window (k = 65) repeats code 0, 400 ps on. The dividers: PULSE sources at 2, 2, 2 and 10 clock periods.
static const char* ramp_deck = R"(* rottable test: an ideal clock 6.25 ps a period later than the reference
vp ph0p 0 PULSE(-0.3 0.3 390p 20p 20p 180p 400p)
vn ph0n 0 0
vcp ck0p 0 PULSE(-0.3 0.3 20p 20p 20p 183.125p 406.25p)
vcn ck0n 0 0
vip cip 0 PULSE(-0.3 0.3 40p 20p 20p 386.25p 812.5p)
vin cin 0 0
vqp cqp 0 PULSE(-0.3 0.3 240p 20p 20p 386.25p 812.5p)
vqn cqn 0 0
vks cks 0 PULSE(0 1.2 300p 40p 40p 366.25p 812.5p)
vk5 ck250 0 PULSE(0 1.2 500p 40p 40p 1585p 4062.5p)
.control
tran 5p 27200p 0 5p
write ramp.raw v(ph0p) v(ph0n) v(ck0p) v(ck0n) v(cip) v(cin) v(cqp) v(cqn) v(cks) v(ck250)
.endc
.end
)";

static void rottable_cases() {
    check::TempDir dir("rotator-rottable");
    check::ngspice(dir, "ramp.sp", ramp_deck);
    std::string sched = "# code from_s to_s\n";
    for (int k = 1; k <= 65; ++k) {
        double rise = 30 + k * 406.25;
        sched += std::to_string(k <= 64 ? k - 1 : 0) + " " + fmt((rise - 100) * 1e-12) + " " + fmt((rise + 300) * 1e-12) + "\n";
    }
    check::spit(dir / "sched.txt", sched);
    const std::string common = " --schedule '" + dir / "sched.txt" + "' --table '" + dir / "table.txt" + "' --slips '" +
                               dir / "slips.txt" + "' --count-from 1e-9 --vth-cmos 0.6";
    check::test("rottable on an ideal 6.25 ps ramp: table 36.25 + 6.25 c, no slip, repeat 0", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "rottable", "'" + dir / "ramp.raw" + "'" + common);
        d = check::oneline(r.out + r.err);
        if (r.status != 0) return false;
        std::vector<rot::TableRow> t = rot::read_table(dir / "table.txt");
        bool ok = true;
        for (int c = 0; c < 64; ++c)
            ok = ok && check::near(t[c].rise_ps, 36.25 + 6.25 * c, 0.01) && check::near(t[c].fall_ps, 239.375 + 6.25 * c, 0.01);
        d += ok ? "; table right" : "; table wrong at some code";
        return ok && check::field(r.out, "divider_slips") == 0 && check::field(r.out, "clock_runts") == 0 &&
               check::near(check::field(r.out, "repeat_ps"), 0, 0.01) && check::near(check::field(r.out, "settle_ps"), 0, 0.01);
    });
    check::test("inl on rottable's table of the ideal ramp: 64, 6.25, 6.25, INL 0", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "inl", "'" + dir / "table.txt" + "'");
        d = check::oneline(r.out + r.err);
        return r.status == 0 && check::field(r.out, "monotonic_steps") == 64 &&
               check::near(check::field(r.out, "max_step_ps"), 6.25, 0.01) &&
               check::near(check::field(r.out, "min_step_ps"), 6.25, 0.01) && check::near(check::field(r.out, "inl_ps"), 0, 0.01);
    });
    // A truncated raw file: rottable must fail and write no table.
    std::string raw = check::slurp(dir / "ramp.raw");
    check::spit(dir / "cut.raw", raw.substr(0, raw.size() * 2 / 3));
    std::filesystem::remove(dir / "table.txt");
    check::test("rottable fails on a truncated raw file and writes no table", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "rottable", "'" + dir / "cut.raw" + "'" + common);
        d = "status " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 1 && r.out.empty() && !std::filesystem::exists(dir / "table.txt");
    });
    // A schedule of 63 codes must fail.
    check::spit(dir / "short.txt", sched.substr(0, sched.find("\n63 ") + 1));
    check::test("rottable fails on a schedule without all 64 codes", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "rottable", "'" + dir / "ramp.raw" + "' --schedule '" + dir / "short.txt" +
                                                            "' --table '" + dir / "t2.txt" + "' --slips '" + dir / "s2.txt" +
                                                            "' --count-from 1e-9 --vth-cmos 0.6");
        d = "status " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 1 && r.out.empty();
    });
}

// The deck without the CMOS chain (benches/rotator/table.sh's mode nochain): the same clock and div2 outputs,
// no cks and no ck250; div2's I output runs at three clock periods instead of two (1218.75 ps), so each of its
// periods is off its nominal 812.5 ps by 406.25 ps: rising crossings at 50 + 1218.75 k ps, k = 1 .. 22 in
// [1, 27.2] ns, 21 bad periods (both end gaps, 268.75 and 337.5 ps, within 812.5 + 100 ps).
static const char* div2_deck = R"(* rottable test: the deck without the CMOS chain, div2's I output slipping
vp ph0p 0 PULSE(-0.3 0.3 390p 20p 20p 180p 400p)
vn ph0n 0 0
vcp ck0p 0 PULSE(-0.3 0.3 20p 20p 20p 183.125p 406.25p)
vcn ck0n 0 0
vip cip 0 PULSE(-0.3 0.3 40p 20p 20p 589.375p 1218.75p)
vin cin 0 0
vqp cqp 0 PULSE(-0.3 0.3 240p 20p 20p 386.25p 812.5p)
vqn cqn 0 0
.control
tran 5p 27200p 0 5p
write div2.raw v(ph0p) v(ph0n) v(ck0p) v(ck0n) v(cip) v(cin) v(cqp) v(cqn)
.endc
.end
)";

static void rottable_div2_cases() {
    check::TempDir dir("rotator-rottable-div2");
    check::ngspice(dir, "div2.sp", div2_deck);
    std::string sched = "# code from_s to_s\n";
    for (int k = 1; k <= 65; ++k) {
        double rise = 30 + k * 406.25;
        sched += std::to_string(k <= 64 ? k - 1 : 0) + " " + fmt((rise - 100) * 1e-12) + " " + fmt((rise + 300) * 1e-12) + "\n";
    }
    check::spit(dir / "sched.txt", sched);
    const std::string files = " --schedule '" + dir / "sched.txt" + "' --table '" + dir / "table.txt" + "' --slips '" +
                              dir / "slips.txt" + "' --count-from 1e-9";
    const std::string raw = "'" + dir / "div2.raw" + "'";
    check::test("rottable --chain div2 without cks and ck250: the ramp's table, 21 slips of div2_i, none of div2_q", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "rottable", raw + " --chain div2" + files);
        d = check::oneline(r.out + r.err);
        if (r.status != 0) return false;
        std::vector<rot::TableRow> t = rot::read_table(dir / "table.txt");
        bool ok = true;
        for (int c = 0; c < 64; ++c)
            ok = ok && check::near(t[c].rise_ps, 36.25 + 6.25 * c, 0.01) && check::near(t[c].fall_ps, 239.375 + 6.25 * c, 0.01);
        d += ok ? "; table right" : "; table wrong at some code";
        return ok && check::field(r.out, "divider_slips") == 21 && check::field(r.out, "div2_i_bad") == 21 &&
               check::field(r.out, "div2_q_bad") == 0 && check::field(r.out, "clock_runts") == 0 &&
               r.out.find("cks_") == std::string::npos && r.out.find("ck250_") == std::string::npos;
    });
    check::test("rottable (the full chain) fails on the raw file without cks and ck250", [&](std::string& d) {
        std::filesystem::remove(dir / "table.txt");
        check::Run r = check::run_tool(dir, "rottable", raw + files + " --vth-cmos 0.6");
        d = "status " + std::to_string(r.status) + ": " + check::oneline(r.err);
        return r.status == 1 && r.out.empty() && !std::filesystem::exists(dir / "table.txt");
    });
    check::test("rottable refuses --chain div2 with --vth-cmos, and an unknown chain", [&](std::string& d) {
        check::Run a = check::run_tool(dir, "rottable", raw + " --chain div2" + files + " --vth-cmos 0.6");
        check::Run b = check::run_tool(dir, "rottable", raw + " --chain div5" + files);
        d = "status " + std::to_string(a.status) + " and " + std::to_string(b.status);
        return a.status == 2 && b.status == 2 && a.out.empty() && b.out.empty();
    });
}

int main() {
    linearity_cases();
    inl_tool_cases();
    phase_table_cases();
    edge_cases();
    rottable_cases();
    rottable_div2_cases();
    return check::finish();
}
