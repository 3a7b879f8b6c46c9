// margin: the model's horizontal margins without the loop: the deterministic eye at the data-sampler input
// and a bathtub scan of the sampling phase.
//
// Each runs at one CTLE setting, ctle (0 .. 3; Params::table_of: any of them in a file of one fixed
// response), with no logic to change it.
//
// Eye (deterministic part: no noise, no jitter, no aperture): v(t) of received.hpp for the far end's PRBS
// (seed 0x7F, bit 0 from t = 0 as the lane's far end), on the pulse's own grid (pulse_dt_ps) over
// [from_ps, to_ps]; its crossings of 0 V (linear between samples) folded modulo ui_ps, and the width is the
// largest gap between neighbouring folded crossings: the definition of tools/eye.hpp, whose code measures
// it here, as tools/eyewidth measures the lane's bus.
//
// Bathtub: a data sampler at a fixed phase (no loop) decides bit k of the far end's PRBS31 at
// t_k = centre_ps + k ui_ps + phase_ps, phase_ps in [-ui/2, ui/2) in steps of step_ps, for bits k past the
// pulse's reach from the start; centre_ps = the deterministic eye's centre (above, over one PRBS7 period)
// taken within half a UI of the main cursor, the time of the largest |g(tau)| (the aperture-averaged pulse).
// For each phase it counts the decisions that differ from the sent bit (with the stated noise and random
// jitter, seeded), and gives a bit error rate estimate from the same bits, Gaussian about each bit's
// noiseless vbar:
//   ber_est = (1 / bits) sum_i Q( s_i vbar(t_i) / sigma_i ),    s_i = +1 for a sent 1, -1 for a 0,
//   sigma_i^2 = noise_mv_rms_sK^2 + (vbar'(t_i) rj_ps_rms)^2      (the jitter through the local slope),
// Q the Gaussian tail. The estimate assumes the model's stated noise and jitter only, Gaussian without end.
//
// Sampling margin (the lane bench's agreement, tools/margins.hpp's definition, tools/sampmargin's on the
// lane): the four data samplers' instants at the rotators' codes, from the model's clock path (clock.hpp,
// deterministic: 0 ppm, no drift, no sinusoidal or random jitter): D0 and D2 on rotator 0's rise and fall,
// D1 and D3 on rotator 2's, each instant = t_ph(m) + table(code of its rotator), i.e. phase_origin_ps +
// m 400 ps + rotator_phase_ps (or rotator_fall_ps, taken within the 400 ps after the rise) at the code, for
// every cycle m whose instant falls in [from_ps, to_ps]; the data crossings are those of v(t) (received.hpp,
// noiseless, no aperture: the bus itself) through 0 V on the pulse's own grid (linear between samples) in
// that window, for the far end's PRBS (seed 0x7F, bit 0 from t = 0, as the lane's). Each sampler's worst left
// margin (instant - the latest crossing at or before it - setup_ps) and worst right margin (the next
// crossing - instant - hold_ps), and the worst of each over the four (margins::worst). codes[r] is rotator
// r's code (0..63), as its lines decode; only rotators 0 and 2 clock data samplers.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "margins.hpp"
#include "params.hpp"

namespace linkmodel {

struct EyeResult {
    double width_ui, centre_ps;
    size_t crossings;
};
EyeResult deterministic_eye(const Params& p, int ctle, int prbs, size_t bits, double from_ps, double to_ps);

struct ScanPoint {
    double phase_ps;          // sampling instant less the eye centre, -ui/2 .. ui/2
    uint64_t bits, errors;
    double ber_est;
};
struct ScanResult {
    std::vector<ScanPoint> points;
    double cursor_ps;         // main cursor's time after launch
    double centre_ps;         // the eye centre the phases are counted from, after launch
};
ScanResult bathtub(const Params& p, int ctle, size_t bits, double step_ps, uint64_t seed);

struct SamplingMargin {
    margins::Margin d[4];      // data samplers D0..D3 (seconds, as tools/margins.hpp)
    margins::Worst worst;      // over the four
    double phase_ps[4];        // each sampler's instant modulo 400 ps (the same in every cycle)
    size_t crossings;          // data crossings in the window
};
SamplingMargin sampling_margin(const Params& p, int ctle, const int codes[4], int prbs, size_t bits, double from_ps,
                               double to_ps);

}  // namespace linkmodel
