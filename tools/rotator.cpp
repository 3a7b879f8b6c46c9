// rotator: see rotator.hpp for the definitions.
#include "rotator.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace rot {
namespace {

// The words of a line; a line that is blank or starts with '#' gives none.
std::vector<std::string> words(const std::string& line) {
    std::vector<std::string> w;
    size_t first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos || line[first] == '#') return w;
    std::istringstream in(line);
    for (std::string s; in >> s;) w.push_back(s);
    return w;
}

double number(const std::string& s, const std::string& where) {
    char* end = nullptr;
    errno = 0;
    double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end || errno || !std::isfinite(v)) throw std::runtime_error(where + ": not a number: '" + s + "'");
    return v;
}

int whole(const std::string& s, const std::string& where) {
    char* end = nullptr;
    errno = 0;
    long v = std::strtol(s.c_str(), &end, 10);
    if (s.empty() || *end || errno) throw std::runtime_error(where + ": not a whole number: '" + s + "'");
    return static_cast<int>(v);
}

std::ifstream open(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    return in;
}

// x moved by whole periods to lie nearest `target`.
double nearest(double x, double target, double period) { return x - period * std::round((x - target) / period); }

// Mean of one window's phases of one edge sense, each within half a period of the first; spread updated.
double window_phase(const std::vector<double>& ref, const std::vector<wave::Crossing>& clock, const Window& w,
                    bool rising, double period, double& spread) {
    std::vector<double> ph;
    for (const wave::Crossing& c : clock) {
        if (c.rising != rising || c.t_s < w.from_s || c.t_s >= w.to_s) continue;
        auto it = std::upper_bound(ref.begin(), ref.end(), c.t_s);
        if (it == ref.begin())
            throw std::runtime_error("clock crossing at " + wave::num(c.t_s) + " s has no reference crossing before it");
        double p = c.t_s - *(it - 1);
        ph.push_back(ph.empty() ? p : nearest(p, ph.front(), period));
    }
    if (ph.empty())
        throw std::runtime_error(std::string("code ") + std::to_string(w.code) + ": no " + (rising ? "rising" : "falling") +
                                 " clock crossing in [" + wave::num(w.from_s) + ", " + wave::num(w.to_s) + ") s");
    auto [lo, hi] = std::minmax_element(ph.begin(), ph.end());
    spread = std::max(spread, *hi - *lo);
    double sum = 0;
    for (double p : ph) sum += p;
    return sum / ph.size();
}

// Every non-empty line of a three-column file (after words(), which drops comments): f(words, "path:line").
template <class F>
void read_rows(const std::string& path, const std::string& form, F f) {
    std::ifstream in = open(path);
    int n = 0;
    for (std::string line; std::getline(in, line);) {
        ++n;
        std::vector<std::string> w = words(line);
        if (w.empty()) continue;
        const std::string where = path + ":" + std::to_string(n);
        if (w.size() != 3) throw std::runtime_error(where + ": expected '" + form + "'");
        f(w, where);
    }
}

}  // namespace

std::vector<Window> read_schedule(const std::string& path) {
    std::vector<Window> out;
    read_rows(path, "code from_s to_s", [&](const std::vector<std::string>& w, const std::string& where) {
        Window x{whole(w[0], where), number(w[1], where), number(w[2], where)};
        if (x.code < 0 || x.code > 63) throw std::runtime_error(where + ": code outside 0..63");
        if (!(x.from_s < x.to_s)) throw std::runtime_error(where + ": window ends before it starts");
        out.push_back(x);
    });
    if (out.empty()) throw std::runtime_error(path + ": no window");
    return out;
}

std::vector<Phase> phase_table(const std::vector<double>& ref, const std::vector<wave::Crossing>& clock,
                               const std::vector<Window>& windows, double period, int codes) {
    if (ref.empty()) throw std::runtime_error("no rising crossing of the reference");
    if (!(period > 0) || codes < 1) throw std::runtime_error("period and codes must be positive");
    const double step = period / codes;
    std::vector<Phase> out;
    for (const Window& w : windows) {
        Phase p{w.code, 0, 0, 0};
        p.rise_s = window_phase(ref, clock, w, true, period, p.spread_s);
        p.fall_s = window_phase(ref, clock, w, false, period, p.spread_s);
        if (out.empty()) {
            p.rise_s = nearest(p.rise_s, period / 2, period);  // into [0, period)
            p.fall_s = nearest(p.fall_s, period / 2, period);
        } else {
            p.rise_s = nearest(p.rise_s, out.back().rise_s + step, period);
            p.fall_s = nearest(p.fall_s, out.back().fall_s + step, period);
        }
        out.push_back(p);
    }
    return out;
}

std::vector<TableRow> read_table(const std::string& path, int codes) {
    std::vector<TableRow> out;
    read_rows(path, "code rise_ps fall_ps", [&](const std::vector<std::string>& w, const std::string& where) {
        TableRow r{whole(w[0], where), number(w[1], where), number(w[2], where)};
        if (r.code != static_cast<int>(out.size()))
            throw std::runtime_error(where + ": code " + w[0] + " where code " + std::to_string(out.size()) + " was due");
        out.push_back(r);
    });
    if (static_cast<int>(out.size()) != codes)
        throw std::runtime_error(path + ": " + std::to_string(out.size()) + " codes, " + std::to_string(codes) + " expected");
    return out;
}

Linearity linearity(const std::vector<double>& p, double period) {
    const int n = static_cast<int>(p.size());
    if (n < 2) throw std::runtime_error("fewer than 2 codes");
    for (double x : p)
        if (!std::isfinite(x)) throw std::runtime_error("a phase is not a finite number");
    Linearity l;
    l.steps = n;
    const double step = period / n;
    double mean = 0;
    for (int c = 0; c < n; ++c) mean += p[c] - c * step;
    mean /= n;
    for (int c = 0; c < n; ++c) {
        double s = c + 1 < n ? p[c + 1] - p[c] : p[0] + period - p[c];
        l.monotonic += s > 0;
        if (c == 0 || s > l.max_step) { l.max_step = s; l.max_step_at = c; }
        if (c == 0 || s < l.min_step) l.min_step = s;
        l.dnl = std::max(l.dnl, std::fabs(s - step));
        double e = p[c] - c * step - mean;
        if (c == 0 || std::fabs(e) > l.inl) { l.inl = std::fabs(e); l.inl_at = c; l.inl_signed = e; }
    }
    l.span = p[n - 1] - p[0];
    return l;
}

Edges check_edges(const std::vector<double>& rising, double from, double to, double nominal, double tol) {
    if (!(from < to) || !(nominal > 0) || !(tol > 0 && tol < nominal)) throw std::runtime_error("bad edge-check window or tolerance");
    std::vector<double> t;
    for (double x : rising)
        if (x >= from && x <= to) t.push_back(x);
    Edges e;
    e.edges = t.size();
    const double lo = nominal - tol, hi = nominal + tol;
    if (t.empty()) { e.bad = 1; return e; }
    e.bad += t.front() - from > hi;
    e.bad += to - t.back() > hi;
    for (size_t i = 1; i < t.size(); ++i) {
        double d = t[i] - t[i - 1];
        e.bad += d < lo || d > hi;
        if (i == 1 || d < e.shortest_s) e.shortest_s = d;
        if (i == 1 || d > e.longest_s) e.longest_s = d;
    }
    return e;
}

}  // namespace rot
