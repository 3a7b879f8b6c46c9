// received: the voltage at the data-sampler input (the data bus, dbp - dbn, mV).
//
//   v(t) = dc_mv + sum_k b_k h(t - k ui_ps),      b_k = +1 for a sent 1, -1 for a sent 0,
//
// b_k the far end's bits (bit k launched at k ui_ps; no bit before k = 0, as the lane's far end which
// starts at its mid level), h(t) the corner's pulse response at the CTLE's setting in force (params.hpp):
// h(pulse_t0_ps + i pulse_dt_ps) = pulse_mv_sK[i], linear between samples, 0 outside them, and dc_mv the
// same setting's dc_mv_sK.
//
// CTLE setting: one table of h (and of g, below) for each setting of the parameter file, all on the same
// grid; select(k) puts setting k in force for every later v(t) and vbar(t). The model of a change (the
// link, link.hpp, selects the logic's setting when the pk lines change): every bit's response switches at
// once, the bits sent before the change as well as those after, so that v(t) just after a change is the
// new setting's sum over the whole history. The CTLE's own transition between the two responses is not
// modelled; the glitch that a real change makes is overstated (or misplaced) by at most the tail of the
// two responses, the sent bits' part of h beyond the change, once a change. The adaptation changes the
// setting a few times a run, so the count of decisions that this touches is small.
//
// The sampler sees the mean over its aperture (sampler.hpp): with S = setup_ps, H = hold_ps,
//   vbar(t) = (1 / (S + H)) integral_{t-S}^{t+H} v(s) ds = dc_mv + sum_k b_k g(t - k ui_ps),
//   g(tau)  = (1 / (S + H)) integral_{tau-S}^{tau+H} h(u) du       (g = h when S + H = 0),
// so g is computed once from h (the exact integral of the piecewise-linear h, tabulated on h's grid and
// linear between) and each decision costs one sum over the bits within h's span.
#pragma once
#include <cstdint>
#include <vector>

#include "params.hpp"

namespace linkmodel {

class Pulse {
public:
    Pulse(std::vector<double> h_mv, double t0_ps, double dt_ps);
    double at(double t_ps) const;                  // h(t), linear between samples, 0 outside
    double integral(double a_ps, double b_ps) const;  // exact integral of the piecewise-linear h over [a, b]
    double t_first_ps() const { return t0_ps_; }
    double t_last_ps() const { return t0_ps_ + dt_ps_ * (h_.size() - 1); }
    double dt_ps() const { return dt_ps_; }

private:
    double cumulative(double t_ps) const;  // integral of h from -inf to t
    std::vector<double> h_, cum_;          // cum_[i] = integral up to sample i (trapezoids)
    double t0_ps_, dt_ps_;
};

class Received {
public:
    // bits: the sent stream, 0/1, bit k launched at k ui_ps; ctle: the CTLE setting in force at the start
    // (0 .. 3, Params::table_of).
    Received(const Params& p, const std::vector<uint8_t>& bits, int ctle);

    void select(int ctle);               // CTLE setting ctle in force from now on (Params::table_of)
    int setting() const { return setting_; }

    double v_mv(double t_ps) const;      // v(t), the noiseless bus voltage
    double vbar_mv(double t_ps) const;   // its mean over the aperture [t - setup, t + hold]
    size_t bits() const { return b_.size(); }
    double ui_ps() const { return ui_ps_; }
    // The last time at which every bit that reaches v(t) has been sent (for a run's length check).
    double t_valid_end_ps() const { return ui_ps_ * b_.size() + h_.t_first_ps(); }

private:
    double sum(const std::vector<double>& tab, double t_ps) const;
    const Params& p_;
    Pulse h_;                            // setting 0's h (its span, the same for every setting)
    std::vector<std::vector<double>> h_tabs_, g_tabs_;  // h and g on h's grid, one of each a setting of the file
    std::vector<double> dc_mvs_;
    const std::vector<double>* h_tab_ = nullptr;  // the setting in force
    const std::vector<double>* g_tab_ = nullptr;
    int setting_ = -1;
    std::vector<int8_t> b_;              // +-1
    double ui_ps_, dc_mv_, t0_ps_, dt_ps_;
    long step_samples_ = 0;              // ui_ps / dt_ps when that is a whole number (sum's fast path), else 0
};

}  // namespace linkmodel
