// margin: see margin.hpp.
#include "margin.hpp"

#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "bits.hpp"
#include "clock.hpp"
#include "eye.hpp"
#include "noise.hpp"
#include "received.hpp"
#include "wave.hpp"

namespace linkmodel {

namespace {
std::vector<uint8_t> prbs_bits(int prbs, size_t n) {
    std::vector<int> b;
    if (prbs == 7) b = bits::prbs7(n);
    else if (prbs == 31) b = bits::prbs31(n);
    else throw std::runtime_error("prbs: 7 or 31, not " + std::to_string(prbs));
    return std::vector<uint8_t>(b.begin(), b.end());
}

// The received signal at the data bus (v itself, no aperture) sampled every pulse_dt_ps over [from_ps, to_ps]
// for the far end's PRBS bits: the samples that the eye and the margin measure. `what` names the caller in
// its errors.
void bus_samples(const Params& p, int ctle, int prbs, size_t nbits, double from_ps, double to_ps, const char* what,
                 std::vector<double>& t_s, std::vector<double>& v) {
    if (!(to_ps > from_ps)) throw std::runtime_error(std::string(what) + ": empty window");
    Params q = p;
    q.setup_ps = q.hold_ps = q.aperture_ps = 0;  // v itself, as at the bus
    const std::vector<uint8_t> b = prbs_bits(prbs, nbits);
    Received rx(q, b, ctle);
    if (to_ps > rx.t_valid_end_ps()) throw std::runtime_error(std::string(what) + ": window ends after the last bit's reach");
    for (double t = from_ps; t <= to_ps + 1e-9; t += p.pulse_dt_ps) {
        t_s.push_back(t * 1e-12);
        v.push_back(rx.v_mv(t));
    }
}
}  // namespace

EyeResult deterministic_eye(const Params& p, int ctle, int prbs, size_t nbits, double from_ps, double to_ps) {
    std::vector<double> t_s, v;
    bus_samples(p, ctle, prbs, nbits, from_ps, to_ps, "eye", t_s, v);
    eye::Eye e = eye::measure(t_s, v, p.ui_ps * 1e-12, from_ps * 1e-12, to_ps * 1e-12, 0.0);
    return {e.width_ui, e.centre_s * 1e12, e.crossings};
}

ScanResult bathtub(const Params& p, int ctle, size_t nbits, double step_ps, uint64_t seed) {
    if (!(step_ps > 0)) throw std::runtime_error("scan: step must be > 0");
    const CtleSetting& cs = p.at(ctle);
    const size_t span = static_cast<size_t>(std::ceil((p.pulse_t0_ps + p.pulse_dt_ps * cs.pulse_mv.size()) / p.ui_ps)) + 4;
    const std::vector<uint8_t> b = prbs_bits(31, nbits + 2 * span);
    Received rx(p, b, ctle);
    // main cursor: the largest |g| on a fine grid
    double cursor = p.pulse_t0_ps, best = -1;
    {
        const Pulse h(cs.pulse_mv, p.pulse_t0_ps, p.pulse_dt_ps);
        const double ap = p.setup_ps + p.hold_ps;
        for (double t = h.t_first_ps(); t <= h.t_last_ps(); t += p.pulse_dt_ps) {
            const double g = std::fabs(ap > 0 ? h.integral(t - p.setup_ps, t + p.hold_ps) / ap : h.at(t));
            if (g > best) { best = g; cursor = t; }
        }
    }
    // the deterministic eye's centre (one PRBS7 period after the pulse's reach), taken nearest the cursor
    const double from = span * p.ui_ps;
    const EyeResult e = deterministic_eye(p, ctle, 7, span + 127 + span, from, from + 127 * p.ui_ps);
    const double c0 = cursor + std::remainder(e.centre_ps - cursor, p.ui_ps);
    const double rj = rj_ps_rms(p), sn = cs.noise_mv_rms;
    ScanResult out;
    out.cursor_ps = cursor;
    out.centre_ps = c0;
    Gauss gt(seed * 2 + 1), gv(seed * 2 + 2);
    for (double ph = -0.5 * p.ui_ps; ph < 0.5 * p.ui_ps - 1e-9; ph += step_ps) {
        ScanPoint sp{ph, 0, 0, 0.0};
        double ber = 0;
        for (size_t i = 0; i < nbits; ++i) {
            const size_t k = span + i;                       // the bit under test
            const double t = c0 + k * p.ui_ps + ph;          // its eye centre, moved by the phase
            const int sent = b[k];
            const double s = sent ? 1.0 : -1.0;
            const double v0 = rx.vbar_mv(t);
            const double slope = (rx.vbar_mv(t + 0.5) - rx.vbar_mv(t - 0.5));  // mV/ps
            const double sigma = std::sqrt(sn * sn + slope * slope * rj * rj);
            ber += 0.5 * std::erfc(s * v0 / sigma / std::sqrt(2.0));
            const double v = rx.vbar_mv(t + rj * gt.next()) + sn * gv.next();
            if ((v > 0 ? 1 : 0) != sent) ++sp.errors;
            ++sp.bits;
        }
        sp.ber_est = ber / nbits;
        sp.phase_ps = ph;
        out.points.push_back(sp);
    }
    return out;
}

SamplingMargin sampling_margin(const Params& p, int ctle, const int codes[4], int prbs, size_t nbits, double from_ps,
                               double to_ps) {
    if (!(to_ps > from_ps)) throw std::runtime_error("margin: empty window");
    for (int r = 0; r < 4; ++r)
        if (codes[r] < 0 || codes[r] > 63) throw std::runtime_error("margin: rotator code " + std::to_string(codes[r]) + " is not 0..63");
    std::vector<double> t_s, v;
    bus_samples(p, ctle, prbs, nbits, from_ps, to_ps, "margin", t_s, v);
    std::vector<double> data_s;
    for (const wave::Crossing& c : wave::crossings(t_s, v, 0.0, from_ps * 1e-12, to_ps * 1e-12)) data_s.push_back(c.t_s);
    ClockConfig cc;
    cc.rj = false;                                   // 0 ppm, no drift, no jitter: the instants alone
    Clock clk(p, cc, 1);
    const long u[4] = {codes[0], codes[1], codes[2], codes[3]};
    const long m_lo = static_cast<long>(std::floor((from_ps - p.phase_origin_ps) / 400.0)) - 3;
    const long m_hi = static_cast<long>(std::ceil((to_ps - p.phase_origin_ps) / 400.0)) + 1;
    SamplingMargin out{};
    std::vector<margins::Margin> all;
    for (int s = 0; s < 4; ++s) {                    // D0..D3 (clock.hpp's sampler_clock)
        std::vector<double> inst_s;
        for (long m = m_lo; m <= m_hi; ++m) inst_s.push_back(clk.instant_ps(s, m, u) * 1e-12);
        const double ph = std::fmod(clk.instant_ps(s, 0, u), 400.0);
        out.phase_ps[s] = ph < 0 ? ph + 400.0 : ph;
        try {
            out.d[s] = margins::sampler_margin(inst_s, data_s, p.setup_ps * 1e-12, p.hold_ps * 1e-12, from_ps * 1e-12,
                                               to_ps * 1e-12);
        } catch (const std::runtime_error& e) {
            throw std::runtime_error("margin: sampler D" + std::to_string(s) + ": " + e.what());
        }
        all.push_back(out.d[s]);
    }
    out.worst = margins::worst(all);
    out.crossings = data_s.size();
    return out;
}

}  // namespace linkmodel
