// eye: horizontal eye width of an NRZ waveform from its threshold crossings.
//
// Method: every crossing of vth in [t_from, t_to] (linear interpolation between samples) is folded modulo
// the unit interval onto a circle of length ui; the crossings are sorted on that circle and the largest
// gap between neighbours (the wrap-around gap included) is the open eye:
//   width_ui = largest gap / ui,   centre_s = middle of that gap (the best sampling phase, modulo ui).
// A waveform with crossings at k*ui + {+6 ps, -4 ps} and ui = 100 ps has width (100 - 10) / 100 = 0.90.
// Limits: the width is set by the earliest and latest crossing seen, so it shrinks with the length of the
// run (peak-to-peak jitter of the run, no extrapolation to a bit error rate); a glitch through vth counts as
// a crossing; vertical opening is not measured.
#pragma once
#include <cstddef>
#include <vector>

namespace eye {

struct Eye {
    double width_ui;   // largest gap between folded crossings, in UI (0 < width_ui <= 1)
    double centre_s;   // middle of that gap, in s modulo ui (in [0, ui))
    size_t crossings;  // crossings in the window, all used
};

// Throws std::runtime_error on fewer than 2 crossings in the window (no measurable eye), on ui <= 0 or on
// an empty window.
Eye measure(const std::vector<double>& t, const std::vector<double>& v, double ui_s, double t_from_s,
            double t_to_s, double vth = 0.0);

// The same from crossing times already found.
Eye from_crossings(std::vector<double> crossing_s, double ui_s);

// Phase of a sampling clock against the unit interval: the circular mean, modulo ui, of the clock's rising
// crossings of vth in the window (a 2.5 GHz clock's rising edges every 400 ps fold to one phase of a 100 ps
// UI). Throws on no rising crossing, or on rising crossings spread over more than a quarter UI (then no one
// phase describes them).
double clock_phase(const std::vector<double>& t, const std::vector<double>& v, double ui_s, double t_from_s,
                   double t_to_s, double vth = 0.0);

// Signed distance from the eye centre to the clock phase, wrapped into [-ui/2, ui/2): positive when the
// clock samples late, after the centre.
double sampling_offset(double clock_phase_s, double centre_s, double ui_s);

}  // namespace eye
