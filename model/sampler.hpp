// sampler: the decision of one sampler at its instant t.
//
// Rule: the sampler decides the sign of the mean of the bus voltage over its aperture, plus the front end's
// noise referred to that mean:
//   bit = 1  if  vbar(t) + n > 0,   else 0,
//   vbar(t) = (1 / (setup_ps + hold_ps)) integral_{t - setup_ps}^{t + hold_ps} v(s) ds    (received.hpp),
//   n ~ N(0, noise_mv_rms^2), seeded, drawn afresh for each decision (white between decisions); the link
//   sets noise_mv_rms to that of the CTLE setting in force (set_noise) when the setting changes.
// A tie (exactly 0) decides 0. No metastability is modelled: a small vbar decides by its sign.
#pragma once
#include "noise.hpp"
#include "received.hpp"

namespace linkmodel {

class Sampler {
public:
    Sampler(const Received& rx, double noise_mv_rms, uint64_t seed) : rx_(rx), noise_(noise_mv_rms), g_(seed) {}
    int decide(double t_ps) {
        double v = rx_.vbar_mv(t_ps);
        if (noise_ > 0) v += noise_ * g_.next();
        return v > 0 ? 1 : 0;
    }
    double noise_mv_rms() const { return noise_; }
    void set_noise(double noise_mv_rms) { noise_ = noise_mv_rms; }

private:
    const Received& rx_;
    double noise_;
    Gauss g_;
};

}  // namespace linkmodel
