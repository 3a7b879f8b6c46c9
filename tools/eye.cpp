// eye: see eye.hpp for the method.
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "wave.hpp"

namespace eye {

Eye from_crossings(std::vector<double> crossing_s, double ui_s) {
    if (!(ui_s > 0)) throw std::runtime_error("unit interval must be > 0");
    if (crossing_s.size() < 2)
        throw std::runtime_error(std::to_string(crossing_s.size()) +
                                 " crossing(s) in the window: no measurable eye (2 or more needed)");
    std::vector<double> phase_s;
    for (double t : crossing_s) {
        double p = std::fmod(t, ui_s);
        phase_s.push_back(p < 0 ? p + ui_s : p);
    }
    std::sort(phase_s.begin(), phase_s.end());
    // Gap after the last phase wraps around to the first one.
    double best_gap = phase_s.front() + ui_s - phase_s.back(), best_start = phase_s.back();
    for (size_t i = 0; i + 1 < phase_s.size(); ++i) {
        double gap = phase_s[i + 1] - phase_s[i];
        if (gap > best_gap) { best_gap = gap; best_start = phase_s[i]; }
    }
    double centre_s = std::fmod(best_start + best_gap / 2, ui_s);
    return {best_gap / ui_s, centre_s, crossing_s.size()};
}

Eye measure(const std::vector<double>& t, const std::vector<double>& v, double ui_s, double t_from_s,
            double t_to_s, double vth) {
    std::vector<double> times;
    for (const wave::Crossing& c : wave::crossings(t, v, vth, t_from_s, t_to_s)) times.push_back(c.t_s);
    return from_crossings(times, ui_s);
}

double clock_phase(const std::vector<double>& t, const std::vector<double>& v, double ui_s, double t_from_s,
                   double t_to_s, double vth) {
    if (!(ui_s > 0)) throw std::runtime_error("unit interval must be > 0");
    const double two_pi = 2 * std::acos(-1.0);
    double sx = 0, sy = 0;
    std::vector<double> angle;
    for (const wave::Crossing& c : wave::crossings(t, v, vth, t_from_s, t_to_s)) {
        if (!c.rising) continue;
        angle.push_back(two_pi * c.t_s / ui_s);
        sx += std::cos(angle.back());
        sy += std::sin(angle.back());
    }
    if (angle.empty()) throw std::runtime_error("no rising clock crossing in the window");
    const double mean = std::atan2(sy, sx);
    for (double a : angle) {
        double d = std::remainder(a - mean, two_pi);
        if (std::fabs(d) > two_pi / 8)
            throw std::runtime_error("clock crossings spread over more than a quarter UI: no single phase");
    }
    double p = std::fmod(mean / two_pi * ui_s, ui_s);
    return p < 0 ? p + ui_s : p;
}

double sampling_offset(double clock_phase_s, double centre_s, double ui_s) {
    double d = std::fmod(clock_phase_s - centre_s, ui_s);
    if (d < -ui_s / 2) d += ui_s;
    if (d >= ui_s / 2) d -= ui_s;
    return d;
}

}  // namespace eye
