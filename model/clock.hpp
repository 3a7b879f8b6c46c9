// clock: the eight samplers' instants, from the bench phases through the rotators and the clock path.
//
// Phases: ph0 rises at  t_ph(m) = phase_origin_ps + m period_ps,   period_ps = 400 (1 - ppm 1e-6),
// m the rotator cycle. Sign: positive ppm = the receiver's phases faster than nominal (shorter period),
// i.e. the far end's 100 ps bits slower than the receiver's clock (benches/models/phases.sp's convention);
// the loop then raises its code steadily (code up = every sampling clock later).
//
// Sampler instants in cycle m (rotator r at unwrapped code u_r, rotator.hpp; rise for the samplers on the
// rotator's clkbuf ckp, fall for those on ckn, circuits/slice.sp):
//   D0 = r0 rise, D1 = r2 rise, D2 = r0 fall, D3 = r2 fall,   E0 = r1 rise, E1 = r3 rise, E2 = r1 fall,
//   E3 = r3 fall;
//   t = t_ph(m) + table(u_r) + (clock_delay(t) - clock_delay_ps) + sj(t) + rj,
// where
//   table(u)        rotator_phase_ps / rotator_fall_ps (unwrapped, rotator.hpp); each code's falling crossing
//                   is taken within the 400 ps after its rising one (whole periods added or taken off), so
//                   that in every cycle D2 follows D0 and D3 follows D1 as in circuits/slice.sp;
//   clock_delay(t)  the clock path's delay at code 0: clock_delay_ps (the table's own) unless the drift is on;
//                   with the drift, from t_drift on it moves linearly from clock_delay_fast_ps to
//                   clock_delay_slow_ps in drift_ramp_ps (100 us), then back to the fast value in the same
//                   time, and so on (a triangle; before t_drift it holds the fast value): the table is
//                   shifted by clock_delay(t) - clock_delay_ps;
//   sj(t)           sinusoidal jitter: (sj_uipp / 2) ui_ps sin(2 pi sj_hz (t - t_sj)) for t >= t_sj, else 0
//                   (the far end's jitter, applied as the equal and opposite move of the sampling instants:
//                   exact while the pulse response's length times the jitter's slew is small, 2 ns x
//                   2 pi 20 MHz x 0.5 UIpp = 0.13 ps at the largest case);
//   rj              seeded Gaussian, sigma = rj_ps_rms = sqrt(clock_rj_ps_rms^2 + tx_rj_ps_rms^2) (the clock
//                   path's and the far end's jitter, independent, added in power), drawn afresh for each
//                   sampler edge (white: no correlation between edges).
// The time arguments of clock_delay and sj are the nominal instant t_ph(m) + table(u_r).
#pragma once
#include <cstdint>

#include "noise.hpp"
#include "params.hpp"
#include "rotator.hpp"

namespace linkmodel {

struct ClockConfig {
    double ppm = 0;
    bool drift = false;
    double t_drift_ps = 0;
    double drift_ramp_ps = 100e6;  // 100 us
    double sj_uipp = 0, sj_hz = 0, t_sj_ps = 0;
    bool rj = true;                // false: no random jitter (the deterministic cases)
};

// Sampler s (0..7 = D0 D1 D2 D3 E0 E1 E2 E3): its rotator and edge.
struct SamplerClock {
    int rotator;
    bool rise;
};
constexpr SamplerClock sampler_clock[8] = {{0, true}, {2, true}, {0, false}, {2, false},
                                           {1, true}, {3, true}, {1, false}, {3, false}};

class Clock {
public:
    Clock(const Params& p, const ClockConfig& c, uint64_t seed);
    double period_ps() const { return period_ps_; }
    double ph0_ps(long m) const { return p_.phase_origin_ps + m * period_ps_; }
    double clock_delay_ps(double t_ps) const;
    double sj_ps(double t_ps) const;
    // Instant of sampler s in cycle m with rotator codes u[0..3].
    double instant_ps(int s, long m, const long u[4]);
    double rj_ps_rms() const { return rj_; }
    void set_sj(double uipp, double hz, double t_start_ps) { c_.sj_uipp = uipp; c_.sj_hz = hz; c_.t_sj_ps = t_start_ps; }
    void set_drift(bool on, double t_start_ps) { c_.drift = on; c_.t_drift_ps = t_start_ps; }

private:
    const Params& p_;
    ClockConfig c_;
    RotatorTable table_;
    double period_ps_, rj_;
    Gauss g_;
};

}  // namespace linkmodel
