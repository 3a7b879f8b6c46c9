// rottable: the rotator's code-to-phase table and the dividers' edge checks from the raw file of
// benches/rotator/table.sp.
//   rottable RAW --schedule FILE --table OUT --slips OUT --count-from T --vth-cmos V [--period 400e-12]
//            [--tol 0.25] [--plot N]
//   rottable RAW --chain div2 --schedule FILE --table OUT --slips OUT --count-from T [--period ...] [--tol ...]
// Reads from RAW (a transient): ph0p, ph0n (the reference phase), ck0p, ck0n (rotator 0's clock at the
// samplers' clock pins), cip, cin and cqp, cqn (div2's I and Q), cks (the CMOS shift clock) and ck250
// (div5's output). SCHEDULE: "code from_s to_s" a line (see rotator.hpp); its first 64 windows must be the
// codes 0 .. 63 in order, and they make the table; a later window of a code already measured is a repeat.
// Writes OUT (--table): a header comment, then 64 lines "code rise_ps fall_ps", and OUT (--slips): one line
// a clock "name edges bad_periods shortest_ps longest_ps" for ck0 (nominal period P), div2_i and div2_q (2P),
// cks (2P) and ck250 (10P), their rising crossings counted in [count-from, end of the run]: ck0p - ck0n,
// cip - cin and cqp - cqn through 0 V, cks and ck250 through vth-cmos. A period off its nominal by more than
// tol x P (default 0.25 x 400 ps = 100 ps, for every clock) is bad: a lost or an extra edge anywhere in the
// chain moves a period by P or more, while the code steps move one by a few ps each.
// --chain div2 (the deck without the CMOS chain, benches/rotator/table.sh's mode nochain): RAW holds no cks
// and no ck250, and only ck0, div2_i and div2_q are checked (--vth-cmos is then refused); --chain full (the
// default) checks all five.
// Prints
//   settle_ps = X      largest spread of one code's phases in its window (rising or falling)
//   repeat_ps = X      of the repeats, the largest difference from the table (whole periods taken off)
//   clock_runts = N    bad periods of ck0 (a runt or a lost edge of the clock itself)
//   divider_slips = N  bad periods of div2_i, div2_q, cks and ck250 together (div2_i and div2_q alone with
//                      --chain div2)
//   and per clock NAME_edges = N, NAME_bad = N
// and exits 0; on any error (file, vector, truncated raw, a window without a crossing, a schedule that does
// not start with the 64 codes) prints a message on stderr, writes no table, and exits 1 (2 for a usage
// error).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <string>
#include <vector>

#include "cli.hpp"
#include "rawfile.hpp"
#include "rotator.hpp"
#include "wave.hpp"

static const char* usage =
    "usage: rottable RAW --schedule FILE --table OUT --slips OUT --count-from S --vth-cmos V\n"
    "                [--period S] [--tol F] [--plot N]\n"
    "       rottable RAW --chain div2 --schedule FILE --table OUT --slips OUT --count-from S\n"
    "                [--period S] [--tol F] [--plot N]\n";

static std::vector<double> diff(const raw::Plot& plot, const std::string& p, const std::string& n) {
    std::vector<double> v = plot.real(p);
    const std::vector<double>& m = plot.real(n);
    for (size_t i = 0; i < v.size(); ++i) v[i] -= m[i];
    return v;
}

static std::vector<double> rising(const std::vector<wave::Crossing>& c) {
    std::vector<double> t;
    for (const wave::Crossing& x : c)
        if (x.rising) t.push_back(x.t_s);
    return t;
}

static void write_file(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
}

static int run(int argc, char** argv) {
    cli::Args args(argc, argv, {"schedule", "table", "slips", "count-from", "vth-cmos", "period", "tol", "plot", "chain"});
    if (args.positional.size() != 1) throw cli::Usage("one RAW file needed");
    const std::string path = args.positional[0];
    const std::string chain = args.text("chain", "full");
    if (chain != "full" && chain != "div2") throw cli::Usage("--chain must be full or div2");
    const bool cmos = chain == "full";
    if (!cmos && args.has("vth-cmos")) throw cli::Usage("--vth-cmos is for --chain full only (div2 has no CMOS clock)");
    const double period = args.number("period", 400e-12), tol = args.number("tol", 0.25);
    const double count_from = args.number("count-from"), vth_cmos = cmos ? args.number("vth-cmos") : 0;
    const std::vector<rot::Window> windows = rot::read_schedule(args.text("schedule"));
    const std::string table_path = args.text("table"), slips_path = args.text("slips");

    raw::Plot plot = raw::read_plot(path, args.whole("plot", 0));
    if (plot.complex || plot.types[0] != "time")
        throw std::runtime_error("plot '" + plot.plotname + "' of " + path + " is not a transient");
    const std::vector<double>& t = plot.re[0];
    const double t0 = t.front(), t1 = t.back();

    std::vector<double> ref = rising(wave::crossings(t, diff(plot, "ph0p", "ph0n"), 0, t0, t1));
    std::vector<wave::Crossing> ck = wave::crossings(t, diff(plot, "ck0p", "ck0n"), 0, t0, t1);
    if (windows.size() < 64) throw std::runtime_error("the schedule holds " + std::to_string(windows.size()) + " windows, fewer than 64");
    for (int c = 0; c < 64; ++c)
        if (windows[c].code != c)
            throw std::runtime_error("schedule window " + std::to_string(c) + " is code " + std::to_string(windows[c].code) +
                                     ": the first 64 must be the codes 0 .. 63 in order");
    for (const rot::Window& w : windows)
        if (w.to_s > t1) throw std::runtime_error("code " + std::to_string(w.code) + "'s window ends after the run");
    std::vector<rot::Phase> ph = rot::phase_table(ref, ck, windows, period);

    double settle = 0, repeat = 0;
    for (const rot::Phase& p : ph) settle = std::max(settle, p.spread_s);
    for (size_t i = 64; i < ph.size(); ++i)
        for (int sense = 0; sense < 2; ++sense) {
            double now = sense ? ph[i].fall_s : ph[i].rise_s, was = sense ? ph[ph[i].code].fall_s : ph[ph[i].code].rise_s;
            double d = now - was - period * std::round((now - was) / period);
            if (std::fabs(d) > std::fabs(repeat)) repeat = d;
        }

    struct Clock {
        std::string name;
        std::vector<double> edges;
        double nominal;
    };
    std::vector<Clock> clocks = {
        {"ck0", rising(ck), period},
        {"div2_i", rising(wave::crossings(t, diff(plot, "cip", "cin"), 0, t0, t1)), 2 * period},
        {"div2_q", rising(wave::crossings(t, diff(plot, "cqp", "cqn"), 0, t0, t1)), 2 * period},
    };
    if (cmos) {
        clocks.push_back({"cks", rising(wave::crossings(t, plot.real("cks"), vth_cmos, t0, t1)), 2 * period});
        clocks.push_back({"ck250", rising(wave::crossings(t, plot.real("ck250"), vth_cmos, t0, t1)), 10 * period});
    }
    std::string slips = "# rotator 0's clock and the dividers it drives: rising edges in [" + wave::num(count_from) + ", " +
                        wave::num(t1) + "] s; a bad period is one off its nominal by more than " + wave::num(tol * period * 1e12) +
                        " ps, or an end gap longer than nominal + that (rottable)\n"
                        "# name edges bad_periods shortest_ps longest_ps\n";
    std::string figures;
    size_t runts = 0, slipped = 0;
    for (const Clock& c : clocks) {
        rot::Edges e = rot::check_edges(c.edges, count_from, t1, c.nominal, tol * period);
        char line[160];
        std::snprintf(line, sizeof line, "%s %zu %zu %.3f %.3f\n", c.name.c_str(), e.edges, e.bad, e.shortest_s * 1e12,
                      e.longest_s * 1e12);
        slips += line;
        std::snprintf(line, sizeof line, "%s_edges = %zu\n%s_bad = %zu\n", c.name.c_str(), e.edges, c.name.c_str(), e.bad);
        figures += line;
        (c.name == "ck0" ? runts : slipped) += e.bad;
    }

    std::string table = "# rotator 0's code-to-phase table (written by build/tools/rottable from " + path +
                        "): code, rising and falling crossing of ck0p - ck0n after the rising crossing of ph0p - ph0n,"
                        " ps, unwrapped so that each increases with the code\n";
    for (int c = 0; c < 64; ++c) {
        char line[96];
        std::snprintf(line, sizeof line, "%d %.4f %.4f\n", c, ph[c].rise_s * 1e12, ph[c].fall_s * 1e12);
        table += line;
    }
    write_file(table_path, table);
    write_file(slips_path, slips);
    std::printf("settle_ps = %.4f\nrepeat_ps = %.4f\nclock_runts = %zu\ndivider_slips = %zu\n%s", settle * 1e12,
                repeat * 1e12, runts, slipped, figures.c_str());
    return 0;
}

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "rottable: %s\n%s", e.what(), usage);
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "rottable: %s\n", e.what());
        return 1;
    }
}
