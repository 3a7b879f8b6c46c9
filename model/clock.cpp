// clock: see clock.hpp for the equations.
#include "clock.hpp"

#include <cmath>

namespace linkmodel {

namespace {
// The falling crossing of each code taken within the 400 ps after its rising one (so that a ckn sampler of
// cycle m decides after the ckp sampler of the same rotator and cycle, as circuits/slice.sp orders them).
std::vector<double> fall_after_rise(const std::vector<double>& rise, std::vector<double> fall) {
    for (size_t c = 0; c < fall.size(); ++c) {
        while (fall[c] <= rise[c]) fall[c] += 400.0;
        while (fall[c] > rise[c] + 400.0) fall[c] -= 400.0;
    }
    return fall;
}
}  // namespace

Clock::Clock(const Params& p, const ClockConfig& c, uint64_t seed)
    : p_(p), c_(c), table_(p.rotator_phase_ps, fall_after_rise(p.rotator_phase_ps, p.rotator_fall_ps)),
      period_ps_(400.0 * (1.0 - c.ppm * 1e-6)), rj_(c.rj ? linkmodel::rj_ps_rms(p) : 0.0), g_(seed) {}

double Clock::clock_delay_ps(double t_ps) const {
    if (!c_.drift) return p_.clock_delay_ps;
    if (t_ps < c_.t_drift_ps) return p_.clock_delay_fast_ps;
    const double x = (t_ps - c_.t_drift_ps) / c_.drift_ramp_ps;  // ramps done
    const double frac = x - 2.0 * std::floor(x / 2.0);           // 0..2
    const double w = frac <= 1.0 ? frac : 2.0 - frac;             // triangle 0..1..0
    return p_.clock_delay_fast_ps + (p_.clock_delay_slow_ps - p_.clock_delay_fast_ps) * w;
}

double Clock::sj_ps(double t_ps) const {
    if (c_.sj_uipp == 0 || t_ps < c_.t_sj_ps) return 0.0;
    return 0.5 * c_.sj_uipp * p_.ui_ps * std::sin(2.0 * M_PI * c_.sj_hz * (t_ps - c_.t_sj_ps) * 1e-12);
}

double Clock::instant_ps(int s, long m, const long u[4]) {
    const SamplerClock& sc = sampler_clock[s];
    const long code = u[sc.rotator];
    const double t_nom = ph0_ps(m) + (sc.rise ? table_.rise_ps(code, period_ps_) : table_.fall_ps(code, period_ps_));
    double t = t_nom + (clock_delay_ps(t_nom) - p_.clock_delay_ps) + sj_ps(t_nom);
    if (rj_ > 0) t += rj_ * g_.next();
    return t;
}

}  // namespace linkmodel
