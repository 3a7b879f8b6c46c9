// margin: the model's horizontal margins without the loop: the deterministic eye at the data-sampler input
// and a bathtub scan of the sampling phase.
//
// Eye (deterministic part: no noise, no jitter, no aperture): v(t) of received.hpp for the far end's PRBS
// (seed 0x7F, bit 0 from t = 0 as the lane's far end), on the pulse's own grid (pulse_dt_ps) over
// [from_ps, to_ps]; its crossings of 0 V (linear between samples) folded modulo ui_ps, and the width is the
// largest gap between neighbouring folded crossings: the definition of tools/eye.hpp, whose code measures
// it here, as tools/eyewidth measures the lane's bus.
//
// Bathtub: a data sampler at a fixed instant t_i = t_first + i ui_ps + phase_ps (i = 0 .. bits-1, the far
// end's PRBS31, no loop) decides bit k_i = the bit whose main cursor is nearest: k_i = round((t_i -
// cursor_ps) / ui_ps), cursor_ps = the time of the largest |g(tau)| (the aperture-averaged pulse).
// For each phase it counts the decisions that differ from the sent bit (with the stated noise and random
// jitter, seeded), and gives a bit error rate estimate from the same bits, Gaussian about each bit's
// noiseless vbar:
//   ber_est = (1 / bits) sum_i Q( s_i vbar(t_i) / sigma_i ),    s_i = +1 for a sent 1, -1 for a 0,
//   sigma_i^2 = noise_mv_rms^2 + (vbar'(t_i) rj_ps_rms)^2      (the jitter through the local slope),
// Q the Gaussian tail. The estimate assumes the model's stated noise and jitter only, Gaussian without end.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "params.hpp"

namespace linkmodel {

struct EyeResult {
    double width_ui, centre_ps;
    size_t crossings;
};
EyeResult deterministic_eye(const Params& p, int prbs, size_t bits, double from_ps, double to_ps);

struct ScanPoint {
    double phase_ps;          // sampling instant's phase against the far end's launch, mod ui
    uint64_t bits, errors;
    double ber_est;
};
struct ScanResult {
    std::vector<ScanPoint> points;
    double cursor_ps;         // main cursor's time after launch
};
ScanResult bathtub(const Params& p, size_t bits, double step_ps, uint64_t seed);

}  // namespace linkmodel
