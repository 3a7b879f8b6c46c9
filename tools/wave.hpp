// wave: threshold crossings and sampling of a sampled waveform v(t) (t increasing, as a transient plot).
#pragma once
#include <string>
#include <vector>

namespace wave {

struct Crossing {
    double t_s;   // time of the crossing, linearly interpolated between the two samples around it
    bool rising;  // v goes from below vth to at-or-above vth
};

// Every crossing of vth with t_from_s <= t_s <= t_to_s. A sample exactly at vth counts as above it, so a
// waveform that touches vth on a sample crosses once, and a flat line at vth does not cross.
std::vector<Crossing> crossings(const std::vector<double>& t, const std::vector<double>& v, double vth,
                                double t_from_s, double t_to_s);

// v at time t_s by linear interpolation; throws if t_s lies outside [t.front(), t.back()].
double at(const std::vector<double>& t, const std::vector<double>& v, double t_s);

// x as "%.6g", for messages.
std::string num(double x);

}  // namespace wave
