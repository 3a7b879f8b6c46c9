// wave: see wave.hpp.
#include "wave.hpp"

#include <algorithm>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace wave {

std::string num(double x) {
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.6g", x);
    return buf;
}

static void check_sizes(const std::vector<double>& t, const std::vector<double>& v) {
    if (t.size() != v.size()) throw std::runtime_error("time and value vectors differ in length");
    if (t.size() < 2) throw std::runtime_error("fewer than 2 samples");
}

std::vector<Crossing> crossings(const std::vector<double>& t, const std::vector<double>& v, double vth,
                                double t_from_s, double t_to_s) {
    check_sizes(t, v);
    if (!(t_from_s < t_to_s)) throw std::runtime_error("empty window: --from must be before --to");
    std::vector<Crossing> out;
    for (size_t i = 0; i + 1 < t.size(); ++i) {
        if (t[i + 1] < t_from_s) continue;
        if (t[i] > t_to_s) break;
        bool above0 = v[i] >= vth, above1 = v[i + 1] >= vth;
        if (above0 == above1) continue;
        double t_s = t[i] + (vth - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]);
        if (t_s >= t_from_s && t_s <= t_to_s) out.push_back({t_s, above1});
    }
    return out;
}

double at(const std::vector<double>& t, const std::vector<double>& v, double t_s) {
    check_sizes(t, v);
    if (t_s < t.front() || t_s > t.back())
        throw std::runtime_error("sample time " + num(t_s) + " s outside the data [" + num(t.front()) +
                                 ", " + num(t.back()) + "] s");
    size_t i = static_cast<size_t>(std::upper_bound(t.begin(), t.end(), t_s) - t.begin());
    if (i == t.size()) return v.back();
    if (i == 0) return v.front();
    double dt = t[i] - t[i - 1];
    return dt > 0 ? v[i - 1] + (v[i] - v[i - 1]) * (t_s - t[i - 1]) / dt : v[i];
}

}  // namespace wave
