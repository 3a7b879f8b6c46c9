// received: see received.hpp for the equations.
#include "received.hpp"

#include <cmath>
#include <stdexcept>

namespace linkmodel {

Pulse::Pulse(std::vector<double> h_mv, double t0_ps, double dt_ps) : h_(std::move(h_mv)), t0_ps_(t0_ps), dt_ps_(dt_ps) {
    if (h_.size() < 2 || !(dt_ps > 0)) throw std::runtime_error("pulse: need 2 or more samples and dt > 0");
    cum_.assign(h_.size(), 0.0);
    for (size_t i = 1; i < h_.size(); ++i) cum_[i] = cum_[i - 1] + 0.5 * (h_[i - 1] + h_[i]) * dt_ps_;
}

double Pulse::at(double t_ps) const {
    double x = (t_ps - t0_ps_) / dt_ps_;
    if (x < 0 || x > h_.size() - 1) return 0.0;
    size_t i = static_cast<size_t>(x);
    if (i >= h_.size() - 1) return h_.back();
    double f = x - i;
    return h_[i] + f * (h_[i + 1] - h_[i]);
}

double Pulse::cumulative(double t_ps) const {
    double x = (t_ps - t0_ps_) / dt_ps_;
    if (x <= 0) return 0.0;
    if (x >= h_.size() - 1) return cum_.back();
    size_t i = static_cast<size_t>(x);
    double f = x - i;
    // integral of the linear segment from sample i to i + f
    return cum_[i] + dt_ps_ * (h_[i] * f + 0.5 * (h_[i + 1] - h_[i]) * f * f);
}

double Pulse::integral(double a_ps, double b_ps) const { return cumulative(b_ps) - cumulative(a_ps); }

Received::Received(const Params& p, const std::vector<uint8_t>& bits, int ctle)
    : p_(p), h_(p.ctle.at(0).pulse_mv, p.pulse_t0_ps, p.pulse_dt_ps), ui_ps_(p.ui_ps), dc_mv_(0), t0_ps_(p.pulse_t0_ps),
      dt_ps_(p.pulse_dt_ps) {
    b_.reserve(bits.size());
    const double steps = ui_ps_ / dt_ps_;
    if (std::fabs(steps - std::round(steps)) < 1e-9 * steps && std::round(steps) >= 1) step_samples_ = std::lround(steps);
    for (uint8_t x : bits) b_.push_back(x ? 1 : -1);
    const double s = p.setup_ps, hd = p.hold_ps, ap = s + hd;
    const size_t n = p.ctle.at(0).pulse_mv.size();
    // g on h's grid, one aperture wider on each side so that it covers g's whole support.
    const int pad = static_cast<int>(std::ceil(std::max(std::fabs(s), std::fabs(hd)) / dt_ps_)) + 1;
    // Rebase the tables to start pad samples early.
    t0_ps_ = p.pulse_t0_ps - pad * dt_ps_;
    for (const CtleSetting& c : p.ctle) {
        if (c.pulse_mv.size() != n) throw std::runtime_error("received: the settings' pulses differ in length");
        const Pulse h(c.pulse_mv, p.pulse_t0_ps, p.pulse_dt_ps);
        std::vector<double> ht(n + 2 * pad, 0.0), gt(ht.size(), 0.0);
        for (size_t i = 0; i < ht.size(); ++i) {
            double tau = t0_ps_ + i * dt_ps_;
            ht[i] = h.at(tau);
            gt[i] = ap > 0 ? h.integral(tau - s, tau + hd) / ap : ht[i];
        }
        h_tabs_.push_back(std::move(ht));
        g_tabs_.push_back(std::move(gt));
        dc_mvs_.push_back(c.dc_mv);
    }
    select(ctle);
}

void Received::select(int ctle) {
    const size_t i = p_.table_of(ctle);
    h_tab_ = &h_tabs_[i];
    g_tab_ = &g_tabs_[i];
    dc_mv_ = dc_mvs_[i];
    setting_ = ctle;
}

double Received::sum(const std::vector<double>& tab, double t_ps) const {
    // bits k with t - k ui inside the table's span [t0, t0 + (n-1) dt]
    const double span_end = t0_ps_ + dt_ps_ * (tab.size() - 1);
    long k_lo = static_cast<long>(std::ceil((t_ps - span_end) / ui_ps_));
    long k_hi = static_cast<long>(std::floor((t_ps - t0_ps_) / ui_ps_));
    if (k_lo < 0) k_lo = 0;
    if (k_hi >= static_cast<long>(b_.size())) {
        if (t_ps > t_valid_end_ps()) throw std::runtime_error("received: time beyond the sent bits");
        k_hi = static_cast<long>(b_.size()) - 1;
    }
    double acc = 0;
    if (step_samples_ > 0) {
        // ui_ps an integer count of the table's steps (the characterisation's 1 ps grid in a 100 ps unit
        // interval): t - k ui falls at the same fraction f of a step for every k, so the sample index moves by
        // step_samples_ a bit and f is found once.
        const double x0 = (t_ps - t0_ps_) / dt_ps_;
        const double i0d = std::floor(x0);
        const double f = x0 - i0d;
        const long i0 = static_cast<long>(i0d), last = static_cast<long>(tab.size()) - 1;
        for (long k = k_lo; k <= k_hi; ++k) {
            const long i = i0 - k * step_samples_;
            if (i < 0) continue;  // at the span's first sample by rounding alone: h is 0 there (the table's pad)
            const double y = i < last ? tab[i] + f * (tab[i + 1] - tab[i]) : tab[last];
            acc += b_[k] * y;
        }
        return dc_mv_ + acc;
    }
    for (long k = k_lo; k <= k_hi; ++k) {
        double x = (t_ps - k * ui_ps_ - t0_ps_) / dt_ps_;
        size_t i = static_cast<size_t>(x);
        double f = x - i;
        double y = i + 1 < tab.size() ? tab[i] + f * (tab[i + 1] - tab[i]) : tab[i];
        acc += b_[k] * y;
    }
    return dc_mv_ + acc;
}

double Received::v_mv(double t_ps) const { return sum(*h_tab_, t_ps); }
double Received::vbar_mv(double t_ps) const { return sum(*g_tab_, t_ps); }

}  // namespace linkmodel
