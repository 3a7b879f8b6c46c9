// crossings: compares the differential zero crossings of two lane runs, crossing by crossing.
//   crossings A.txt B.txt [--match-ps 30]
// Each file is rawdump's output for one differential pair (time, p, n a line, the run's own time points),
// e.g. `rawdump lane.raw "v(xslice.dbp)" "v(xslice.dbn)" --from 12e-9 --to 32e-9`. A crossing is where p - n
// changes sign between two points, placed by linear interpolation between them (wave::crossings through
// 0 V, as eyewidth does). Each crossing of A, in time order, is paired with the nearest crossing of B of
// the same direction within --match-ps (default 30 ps; the first of two equally near ones); a crossing of A
// with none there, or whose nearest was already taken by an earlier crossing of A, counts as unmatched, and
// so does every crossing of B that no crossing of A took. Prints
//   crossings_a, crossings_b, unmatched, max_abs_dt_ps, mean_dt_ps (B - A), rms_dt_ps
// over the matched pairs. Exits 1, printing no figure, when a file is missing, holds a line that is not
// three finite numbers, holds fewer than two points, or when its times do not increase; when a file holds
// no crossing, or no crossing of A matched one of B. Exits 2 on a usage error (a --match-ps that is not a
// number, or is negative, included).
// It is a design-time comparison of a reference run and a changed one (benches/lane/lane.sp's transient
// settings); it gates nothing.
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cli.hpp"
#include "wave.hpp"

namespace {

struct Pair {
    std::vector<double> t, v;  // v = p - n
};

// The lines of a rawdump file of one pair: exactly three finite numbers each, times increasing.
Pair read(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    Pair pair;
    size_t k = 0;
    for (std::string line; std::getline(in, line);) {
        ++k;
        const std::string at = path + ":" + std::to_string(k) + ": ";
        std::istringstream words(line);
        std::vector<double> x;
        for (std::string w; words >> w;) {
            double v;
            if (!cli::parse_number(w, v) || !std::isfinite(v))
                throw std::runtime_error(at + "not a number: '" + w + "'");
            x.push_back(v);
        }
        if (x.size() != 3) throw std::runtime_error(at + "not three numbers");
        if (!pair.t.empty() && x[0] <= pair.t.back()) throw std::runtime_error(at + "time does not increase");
        pair.t.push_back(x[0]);
        pair.v.push_back(x[1] - x[2]);
    }
    if (in.bad()) throw std::runtime_error(path + ": cannot read");
    if (pair.t.size() < 2) throw std::runtime_error(path + ": fewer than two points");
    return pair;
}

std::vector<wave::Crossing> crossings_of(const Pair& p) {
    const double inf = std::numeric_limits<double>::infinity();
    return wave::crossings(p.t, p.v, 0.0, -inf, inf);
}

struct Match {
    std::vector<double> dt_s;  // B - A of each matched pair, in A's order
    size_t unmatched = 0;
};

// Pairs each crossing of a (in time order) with the nearest crossing of b of the same direction within
// match_s; when that one was already taken, a's crossing is unmatched (no second choice is tried).
Match compare(const std::vector<wave::Crossing>& a, const std::vector<wave::Crossing>& b, double match_s) {
    Match m;
    std::vector<bool> used(b.size(), false);
    size_t taken = 0, j = 0;
    for (const wave::Crossing& c : a) {
        while (j < b.size() && b[j].t_s < c.t_s - match_s) ++j;  // b is in time order
        size_t best = b.size();
        for (size_t k = j; k < b.size() && b[k].t_s <= c.t_s + match_s; ++k)
            if (b[k].rising == c.rising &&
                (best == b.size() || std::fabs(b[k].t_s - c.t_s) < std::fabs(b[best].t_s - c.t_s)))
                best = k;
        if (best == b.size() || used[best]) { ++m.unmatched; continue; }
        used[best] = true;
        ++taken;
        m.dt_s.push_back(b[best].t_s - c.t_s);
    }
    m.unmatched += b.size() - taken;
    return m;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        cli::Args args(argc, argv, {"match-ps"});
        if (args.positional.size() != 2) throw cli::Usage("A.txt and B.txt needed");
        const double match_ps = args.number("match-ps", 30.0);
        if (!(match_ps >= 0) || !std::isfinite(match_ps)) throw cli::Usage("--match-ps must be 0 or more");
        const std::vector<wave::Crossing> ca = crossings_of(read(args.positional[0]));
        const std::vector<wave::Crossing> cb = crossings_of(read(args.positional[1]));
        if (ca.empty() || cb.empty()) throw std::runtime_error("a file holds no crossing");
        const Match m = compare(ca, cb, match_ps * 1e-12);
        if (m.dt_s.empty()) throw std::runtime_error("no crossing of A matched one of B");
        double max_abs = 0, sum = 0, sum2 = 0;
        for (double dt : m.dt_s) {
            const double ps = dt * 1e12;
            max_abs = std::fmax(max_abs, std::fabs(ps));
            sum += ps;
            sum2 += ps * ps;
        }
        const double n = static_cast<double>(m.dt_s.size());
        std::printf("crossings_a = %zu\ncrossings_b = %zu\nunmatched = %zu\n", ca.size(), cb.size(), m.unmatched);
        std::printf("max_abs_dt_ps = %.4f\nmean_dt_ps = %.4f\nrms_dt_ps = %.4f\n", max_abs, sum / n,
                    std::sqrt(sum2 / n));
        return 0;
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "crossings: %s\nusage: crossings A.txt B.txt [--match-ps PS]\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "crossings: %s\n", e.what());
        return 1;
    }
}
