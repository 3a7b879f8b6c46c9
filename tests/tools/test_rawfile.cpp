// Tests of the raw reader on files that ngspice 45 writes at test time: a .dc sweep of a 1k/1k divider
// (v(out) = 0.5 v(in)), binary and ascii; an RC low pass with fc = 1 MHz in .ac (H = 1 / (1 + j f/fc)),
// binary and ascii; a batch (-r) file with two plots; then damaged copies, which must throw.
#include <cmath>
#include <string>

#include "check.hpp"
#include "rawfile.hpp"

using check::fmt;

static const char* divider_deck = R"(* divider: v(out) = 0.5 v(in)
vin in 0 dc 0
r1 in out 1k
r2 out 0 1k
.control
set filetype=binary
dc vin 0 2 0.25
write div_bin.raw v(out) v(in)
set filetype=ascii
write div_asc.raw v(out) v(in)
.endc
.end
)";

// C = 1 / (2 pi 1k 1MHz)
static const char* rc_deck = R"(* rc low pass, fc = 1 MHz
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.15494309189535p
.control
set filetype=binary
ac lin 3 0.5meg 1.5meg
write ac_bin.raw v(out)
set filetype=ascii
write ac_asc.raw v(out)
.endc
.end
)";

static const char* batch_deck = R"(* batch run, two plots: .op and .tran of the divider
vin in 0 pulse(0 1 0.2n 0.1n 0.1n 0.5n 2n)
r1 in out 1k
r2 out 0 1k
.op
.tran 10p 2n
.end
)";

// The divider plot read from `path`: sweep 0 .. 2 V in 0.25 V steps, v(out) = 0.5 v(in).
static bool divider_ok(const raw::Plot& p, std::string& detail) {
    double worst = 0;
    bool sweep_ok = p.points == 9;
    for (size_t i = 0; i < p.points && sweep_ok; ++i) {
        sweep_ok = p.re[0][i] == 0.25 * static_cast<double>(i) && p.re[2][i] == p.re[0][i];
        worst = std::fmax(worst, std::fabs(p.re[1][i] - 0.5 * p.re[2][i]));
    }
    detail = "plot '" + p.plotname + "', " + std::to_string(p.points) + " points, names " + p.names[0] + " " +
             p.names[1] + " " + p.names[2] + ", max |v(out) - 0.5 v(in)| = " + fmt(worst);
    return !p.complex && p.im.empty() && p.plotname == "DC transfer characteristic" && p.names.size() == 3 &&
           p.names[1] == "v(out)" && p.types[1] == "voltage" && sweep_ok && worst <= 1e-12;
}

static bool rc_ok(const raw::Plot& p, std::string& detail) {
    double worst = 0;
    int out = p.index("out");
    for (size_t i = 0; i < p.points; ++i) {
        double x = p.re[0][i] / 1e6;  // f / fc
        worst = std::fmax(worst, std::fabs(p.re[out][i] - 1 / (1 + x * x)));
        worst = std::fmax(worst, std::fabs(p.im[out][i] + x / (1 + x * x)));
        worst = std::fmax(worst, std::fabs(p.im[0][i]));
    }
    double mag_fc = std::hypot(p.re[out][1], p.im[out][1]);
    detail = "plot '" + p.plotname + "', f = " + fmt(p.re[0][0]) + " .. " + fmt(p.re[0][2]) +
             " Hz, |H(1 MHz)| = " + fmt(mag_fc) + ", max error of H = " + fmt(worst);
    return p.complex && p.points == 3 && p.types[0] == "frequency" && p.re[0][1] == 1e6 &&
           std::fabs(mag_fc - std::sqrt(0.5)) < 1e-9 && worst < 1e-9;
}

// Writes a copy of `from` with its first `what` replaced by `with` (or cut to `keep` bytes).
static std::string damaged(const check::TempDir& dir, const std::string& from, const std::string& name,
                           const std::string& what, const std::string& with) {
    std::string text = check::slurp(dir / from);
    size_t at = text.find(what);
    if (at == std::string::npos) throw std::logic_error("'" + what + "' not in " + from);
    check::spit(dir / name, text.replace(at, what.size(), with));
    return dir / name;
}

static std::string cut(const check::TempDir& dir, const std::string& from, const std::string& name, size_t drop) {
    std::string text = check::slurp(dir / from);
    check::spit(dir / name, text.substr(0, text.size() - drop));
    return dir / name;
}

int main() {
    check::TempDir dir("rawfile");
    try {
        check::ngspice(dir, "divider.sp", divider_deck);
        check::ngspice(dir, "rc.sp", rc_deck);
        check::ngspice(dir, "batch.sp", batch_deck, "-r batch.raw");
    } catch (const std::exception& e) {
        check::report(false, "ngspice writes the test files", e.what());
        return check::finish();
    }

    check::test("binary dc sweep of a divider", [&](std::string& d) {
        return divider_ok(raw::read(dir / "div_bin.raw").at(0), d);
    });
    check::test("ascii dc sweep of a divider", [&](std::string& d) {
        return divider_ok(raw::read(dir / "div_asc.raw").at(0), d);
    });
    check::test("ascii and binary agree to 15 digits", [&](std::string& d) {
        raw::Plot a = raw::read_plot(dir / "div_asc.raw"), b = raw::read_plot(dir / "div_bin.raw");
        double worst = 0;
        for (size_t v = 0; v < 3; ++v)
            for (size_t i = 0; i < a.points; ++i) worst = std::fmax(worst, std::fabs(a.re[v][i] - b.re[v][i]));
        d = "max difference " + fmt(worst);
        return worst < 1e-14;
    });
    check::test("binary ac of an RC low pass", [&](std::string& d) { return rc_ok(raw::read_plot(dir / "ac_bin.raw"), d); });
    check::test("ascii ac of an RC low pass", [&](std::string& d) { return rc_ok(raw::read_plot(dir / "ac_asc.raw"), d); });
    check::test("names: out, v(out), V(OUT) are one vector", [&](std::string& d) {
        raw::Plot p = raw::read_plot(dir / "div_bin.raw");
        d = "index " + std::to_string(p.index("out")) + " " + std::to_string(p.index("v(out)")) + " " +
            std::to_string(p.index("V(OUT)"));
        return p.index("out") == 1 && p.index("v(out)") == 1 && p.index("V(OUT)") == 1 && &p.real("in") == &p.re[2];
    });
    check::throws("names: an absent vector throws", [&] { raw::read_plot(dir / "div_bin.raw").index("outx"); });
    check::test("batch file: two plots, op then tran", [&](std::string& d) {
        std::vector<raw::Plot> plots = raw::read(dir / "batch.raw");
        d = std::to_string(plots.size()) + " plots";
        if (plots.size() != 2) return false;
        const raw::Plot& op = plots[0];
        const raw::Plot& tr = plots[1];
        double worst = 0;
        for (size_t i = 0; i < tr.points; ++i)
            worst = std::fmax(worst, std::fabs(tr.real("out")[i] - 0.5 * tr.real("in")[i]));
        d += ": '" + op.plotname + "' (" + std::to_string(op.points) + " point), '" + tr.plotname + "' (" +
             std::to_string(tr.points) + " points, scale " + tr.names[0] + ", max |v(out) - 0.5 v(in)| " +
             fmt(worst) + ")";
        return op.plotname == "Operating Point" && op.points == 1 && tr.plotname == "Transient Analysis" &&
               tr.types[0] == "time" && tr.points > 100 && worst < 1e-12 && tr.re[0].back() == 2e-9;
    });
    check::test("read_plot(path, 1) is the second plot", [&](std::string& d) {
        raw::Plot p = raw::read_plot(dir / "batch.raw", 1);
        d = p.plotname;
        return p.plotname == "Transient Analysis";
    });
    check::throws("read_plot(path, 2) of a 2-plot file throws", [&] { raw::read_plot(dir / "batch.raw", 2); });

    check::throws("missing file", [&] { raw::read(dir / "nothere.raw"); });
    check::throws("empty file", [&] { check::spit(dir / "empty.raw", ""); raw::read(dir / "empty.raw"); });
    check::throws("binary cut in the data section (5 bytes short)", [&] { raw::read(cut(dir, "div_bin.raw", "c1.raw", 5)); });
    check::throws("binary one value short (8 bytes)", [&] { raw::read(cut(dir, "div_bin.raw", "c2.raw", 8)); });
    check::throws("binary ac one value short (8 bytes)", [&] { raw::read(cut(dir, "ac_bin.raw", "c3.raw", 8)); });
    check::throws("binary batch file, last plot cut", [&] { raw::read(cut(dir, "batch.raw", "c4.raw", 100)); });
    check::throws("ascii cut by its last 40 bytes", [&] { raw::read(cut(dir, "div_asc.raw", "c5.raw", 40)); });
    check::throws("ascii cut in its last number", [&] { raw::read(cut(dir, "div_asc.raw", "c6.raw", 5)); });
    check::throws("ascii ac cut in the middle of a complex value", [&] {
        std::string text = check::slurp(dir / "ac_asc.raw");
        check::spit(dir / "c7.raw", text.substr(0, text.rfind(',') + 1));
        raw::read(dir / "c7.raw");
    });
    check::throws("garbled header: unknown field", [&] { raw::read(damaged(dir, "div_bin.raw", "g1.raw", "No. Points:", "No. Pointz:")); });
    check::throws("garbled header: bad count", [&] { raw::read(damaged(dir, "div_bin.raw", "g2.raw", "No. Variables: 3", "No. Variables: x")); });
    check::throws("garbled header: unknown flag", [&] { raw::read(damaged(dir, "div_bin.raw", "g3.raw", "Flags: real", "Flags: reel")); });
    check::throws("garbled header: more variables than listed", [&] { raw::read(damaged(dir, "div_bin.raw", "g4.raw", "No. Variables: 3", "No. Variables: 4")); });
    check::throws("garbled header: Binary: line lost", [&] { raw::read(damaged(dir, "div_bin.raw", "g5.raw", "Binary:", "Binry:")); });
    check::throws("No. Points 0", [&] { raw::read(damaged(dir, "div_bin.raw", "g6.raw", "No. Points: 9", "No. Points: 0")); });
    check::throws("No. Points larger than the data", [&] { raw::read(damaged(dir, "div_asc.raw", "g7.raw", "No. Points: 9", "No. Points: 10")); });
    check::throws("not a raw file", [&] { check::spit(dir / "g8.raw", "* a deck\nr1 a 0 1k\n"); raw::read(dir / "g8.raw"); });
    return check::finish();
}
