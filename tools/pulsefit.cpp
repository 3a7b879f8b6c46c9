// pulsefit: the pulse response h(t) of a linear fit to a transistor run driven by an NRZ bit stream.
//
//   pulsefit RAW VPOS VNEG --pwl FILE --ui S --from S --to S --lead N --taps N [--dt S] [--fit-raw FILE]
//
// The stream: the far end's PWL (tools/prbspwl's form: "time value" lines; bit k occupies [k ui, (k+1) ui)
// and its level, +1 or -1, is read at k ui + 0.75 ui; the list starts at 0 V, so bits before 0 are 0).
// The response: v(t) = VPOS - VNEG from the raw file, in volts, linearly interpolated on a grid of dt.
// The fit, for each offset tau = 0, dt, 2 dt, ... < ui within the unit interval, by linear least squares over
// every unit interval k with k ui + tau in [from, to]:
//     v(k ui + tau) = dc + sum_{j = lead}^{lead + taps - 1} b_{k-j} h_j(tau)
// with one dc for all offsets (the normal equations of each offset are solved for h given dc, and dc is
// the least-squares value of the whole problem: a Schur complement over the offsets). h_j(tau) is the
// response at j ui + tau after the start of a symbol's launch, so pulse sample i (i = (j - lead) ui/dt +
// tau/dt) sits at t0 + i dt after the launch, t0 = lead x ui.
//
// Prints, in mV and ps (`name = value`; arrays space separated on one line):
//   pulse_t0_ps, pulse_dt_ps, pulse_mv (taps x ui/dt values), dc_mv,
//   pulse_fit_rms_mv (rms of v - fit over every sample used), pulse_fit_max_mv (largest |v - fit|),
//   pulse_peak_mv and pulse_peak_ps (largest h and its time after the launch), pulse_pre1_mv and
//   pulse_post1_mv, pulse_post2_mv (h one UI before and one and two UIs after the peak),
//   pulse_first_ui_max_mv and pulse_last_ui_max_mv (largest |h| in the first and the last unit interval
//   of the span: both should be small against the peak, or the span is too short),
//   fit_rows (unit intervals per offset, the fewest over the offsets), fit_samples,
//   fit_rms_offset_mv (array: the residual's rms at each offset tau, where superposition holds and where not),
//   fit_rms_best_mv / fit_rms_best_ps and fit_rms_worst_mv / fit_rms_worst_ps (its least and largest value
//   and their offsets tau, ps within the unit interval of the far end's bits).
// --fit-raw FILE also writes an ascii ngspice raw file with time (the dt grid over [from, to]), v(sim) (the
// run's v) and v(fit) (the fitted model), for an eye measurement of both (tools/eyewidth).
// Fails (exit 1, nothing on stdout) on: a missing or unreadable file, a PWL level at a bit's reading point
// that is not +-1, a PWL that is not sorted in time, a window outside the raw file's time or the PWL's bits,
// fewer unit intervals per offset than 2 x (taps + 1), or normal equations that are not positive definite
// (a stream that does not excite every tap). Bad arguments: exit 2.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cli.hpp"
#include "rawfile.hpp"

namespace {

struct Pwl {
    std::vector<double> t, v;
    double at(double x) const {
        if (x <= t.front()) return v.front();
        if (x >= t.back()) return v.back();
        size_t i = std::upper_bound(t.begin(), t.end(), x) - t.begin();
        return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1]);
    }
};

Pwl read_pwl(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    Pwl p;
    std::string line;
    size_t n = 0;
    while (std::getline(in, line)) {
        ++n;
        size_t s = line.find_first_not_of(" \t+");
        if (s == std::string::npos) continue;
        std::istringstream ls(line.substr(s));
        double a, b;
        std::string rest;
        if (!(ls >> a >> b) || (ls >> rest))
            throw std::runtime_error(path + ": line " + std::to_string(n) + " is not 'time value'");
        if (!p.t.empty() && !(a > p.t.back()))
            throw std::runtime_error(path + ": line " + std::to_string(n) + ": time not increasing");
        p.t.push_back(a);
        p.v.push_back(b);
    }
    if (p.t.size() < 2) throw std::runtime_error(path + ": fewer than two points");
    return p;
}

// The bits of the stream: b[k] = +1 or -1 for k = 0 .. n-1 (n = whole unit intervals the PWL covers).
std::vector<int> stream_bits(const Pwl& p, double ui) {
    const size_t n = static_cast<size_t>(std::floor(p.t.back() / ui + 1e-9));
    if (n < 1) throw std::runtime_error("the PWL covers no whole unit interval");
    std::vector<int> b(n);
    for (size_t k = 0; k < n; ++k) {
        double x = p.at((k + 0.75) * ui);
        if (std::fabs(x - 1) < 1e-6) b[k] = 1;
        else if (std::fabs(x + 1) < 1e-6) b[k] = -1;
        else throw std::runtime_error("PWL level " + std::to_string(x) + " at bit " + std::to_string(k) + " is not +-1");
    }
    return b;
}

// Cholesky solve of the symmetric system A x = y (n x n, row major); throws if A is not positive definite.
std::vector<double> chol_solve(std::vector<double> a, std::vector<double> y, size_t n) {
    for (size_t j = 0; j < n; ++j) {
        double d = a[j * n + j];
        for (size_t k = 0; k < j; ++k) d -= a[j * n + k] * a[j * n + k];
        if (!(d > 1e-9 * std::max(1.0, std::fabs(a[j * n + j]))))
            throw std::runtime_error("normal equations not positive definite (the stream does not excite every tap)");
        d = std::sqrt(d);
        a[j * n + j] = d;
        for (size_t i = j + 1; i < n; ++i) {
            double s = a[i * n + j];
            for (size_t k = 0; k < j; ++k) s -= a[i * n + k] * a[j * n + k];
            a[i * n + j] = s / d;
        }
    }
    for (size_t i = 0; i < n; ++i) {
        double s = y[i];
        for (size_t k = 0; k < i; ++k) s -= a[i * n + k] * y[k];
        y[i] = s / a[i * n + i];
    }
    for (size_t i = n; i-- > 0;) {
        double s = y[i];
        for (size_t k = i + 1; k < n; ++k) s -= a[k * n + i] * y[k];
        y[i] = s / a[i * n + i];
    }
    return y;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        cli::Args args(argc, argv, {"pwl", "ui", "from", "to", "lead", "taps", "dt", "fit-raw"});
        if (args.positional.size() != 3) throw cli::Usage("usage: pulsefit RAW VPOS VNEG --pwl FILE --ui S --from S --to S --lead N --taps N [--dt S] [--fit-raw FILE]");
        const double ui = args.number("ui"), from = args.number("from"), to = args.number("to");
        const double dt = args.number("dt", 1e-12);
        const size_t lead = args.whole("lead", 0), taps = args.whole("taps", 0);
        if (!args.has("lead")) throw cli::Usage("missing option --lead");
        if (taps < 1) throw cli::Usage("--taps: at least 1");
        if (!(ui > 0) || !(dt > 0) || !(to > from) || from < 0) throw cli::Usage("need ui > 0, dt > 0, 0 <= from < to");
        const double steps_d = ui / dt;
        const size_t steps = static_cast<size_t>(std::llround(steps_d));
        if (steps < 1 || std::fabs(steps_d - steps) > 1e-6) throw cli::Usage("--ui must be a whole number of --dt");
        const std::string pwl_path = args.text("pwl");

        // Read everything first: a bad input fails before anything is printed.
        const raw::Plot plot = raw::read_plot(args.positional[0]);
        const std::vector<double>& time = plot.real(plot.names.at(0));
        const std::vector<double>& vp = plot.real(args.positional[1]);
        const std::vector<double>& vn = plot.real(args.positional[2]);
        if (time.size() < 2) throw std::runtime_error("raw file holds fewer than two points");
        for (size_t i = 1; i < time.size(); ++i)
            if (!(time[i] >= time[i - 1])) throw std::runtime_error("raw file's time is not sorted");
        if (from < time.front() || to > time.back())
            throw std::runtime_error("window [from, to] lies outside the raw file's time");
        const Pwl pwl = read_pwl(pwl_path);
        const std::vector<int> b = stream_bits(pwl, ui);
        if (to > b.size() * ui) throw std::runtime_error("window ends after the PWL's last whole bit");
        auto v_at = [&](double x) {
            size_t i = std::upper_bound(time.begin(), time.end(), x) - time.begin();
            if (i == 0) i = 1;
            if (i >= time.size()) i = time.size() - 1;
            double t0 = time[i - 1], t1 = time[i];
            double a = t1 > t0 ? (x - t0) / (t1 - t0) : 0;
            return (vp[i - 1] - vn[i - 1]) + a * ((vp[i] - vn[i]) - (vp[i - 1] - vn[i - 1]));
        };
        auto bit = [&](long k) { return (k < 0 || k >= static_cast<long>(b.size())) ? 0.0 : double(b[k]); };

        // Per offset: M = A'A, c = A'1, r = A'y, s = 1'y, n rows; u = M^-1 r, w = M^-1 c.
        const size_t N = taps;
        std::vector<std::vector<double>> U(steps), W(steps), C(steps);
        std::vector<std::vector<long>> rows(steps);
        std::vector<std::vector<double>> Y(steps);
        double num = 0, den = 0;
        size_t fewest = static_cast<size_t>(-1), samples = 0;
        for (size_t s = 0; s < steps; ++s) {
            const double tau = s * dt;
            long k0 = static_cast<long>(std::ceil((from - tau) / ui - 1e-9));
            long k1 = static_cast<long>(std::floor((to - tau) / ui + 1e-9));
            for (long k = k0; k <= k1; ++k) {
                rows[s].push_back(k);
                Y[s].push_back(v_at(k * ui + tau));
            }
            const size_t n = rows[s].size();
            fewest = std::min(fewest, n);
            if (n < 2 * (N + 1))
                throw std::runtime_error("only " + std::to_string(n) + " unit intervals in the window for " +
                                         std::to_string(N) + " taps (at least 2 x (taps + 1))");
            std::vector<double> M(N * N, 0.0), c(N, 0.0), r(N, 0.0), a(N);
            double sy = 0;
            for (size_t q = 0; q < n; ++q) {
                for (size_t j = 0; j < N; ++j) a[j] = bit(rows[s][q] - static_cast<long>(lead + j));
                for (size_t i = 0; i < N; ++i) {
                    c[i] += a[i];
                    r[i] += a[i] * Y[s][q];
                    for (size_t j = 0; j < N; ++j) M[i * N + j] += a[i] * a[j];
                }
                sy += Y[s][q];
            }
            U[s] = chol_solve(M, r, N);
            W[s] = chol_solve(M, c, N);
            C[s] = c;
            double cu = 0, cw = 0;
            for (size_t j = 0; j < N; ++j) { cu += c[j] * U[s][j]; cw += c[j] * W[s][j]; }
            num += sy - cu;
            den += n - cw;
            samples += n;
        }
        if (!(den > 1e-9)) throw std::runtime_error("the constant term is not separable from the taps");
        const double dc = num / den;

        // h_j(tau) = u - w dc; residuals.
        std::vector<double> pulse(N * steps);
        double ss = 0, worst = 0;
        std::vector<double> rms_tau(steps, 0.0);
        for (size_t s = 0; s < steps; ++s) {
            std::vector<double> h(N);
            for (size_t j = 0; j < N; ++j) { h[j] = U[s][j] - W[s][j] * dc; pulse[j * steps + s] = h[j]; }
            for (size_t q = 0; q < rows[s].size(); ++q) {
                double f = dc;
                for (size_t j = 0; j < N; ++j) f += bit(rows[s][q] - static_cast<long>(lead + j)) * h[j];
                double e = Y[s][q] - f;
                ss += e * e;
                rms_tau[s] += e * e;
                worst = std::max(worst, std::fabs(e));
            }
        }
        if (args.has("fit-raw")) {
            // every grid point in [from, to], in time order: point k ui + s dt is row q of offset s
            struct Pt { double t, sim, fit; };
            std::vector<Pt> pts;
            for (size_t s = 0; s < steps; ++s)
                for (size_t q = 0; q < rows[s].size(); ++q) {
                    double f = dc;
                    for (size_t j = 0; j < N; ++j) f += bit(rows[s][q] - static_cast<long>(lead + j)) * pulse[j * steps + s];
                    pts.push_back({rows[s][q] * ui + s * dt, Y[s][q], f});
                }
            std::sort(pts.begin(), pts.end(), [](const Pt& a, const Pt& b) { return a.t < b.t; });
            const std::string path = args.text("fit-raw");
            std::FILE* fo = std::fopen(path.c_str(), "w");
            if (!fo) throw std::runtime_error("cannot write " + path);
            std::fprintf(fo, "Title: pulsefit: the run and its linear fit\nDate: none\nPlotname: Transient Analysis\n"
                             "Flags: real\nNo. Variables: 3\nNo. Points: %zu\nVariables:\n\t0\ttime\ttime\n"
                             "\t1\tv(sim)\tvoltage\n\t2\tv(fit)\tvoltage\nValues:\n", pts.size());
            for (size_t i = 0; i < pts.size(); ++i)
                std::fprintf(fo, "%zu\t%.12e\n\t%.12e\n\t%.12e\n", i, pts[i].t, pts[i].sim, pts[i].fit);
            if (std::fclose(fo) != 0) throw std::runtime_error("cannot write " + path);
        }
        size_t sb = 0, sw = 0;
        for (size_t s = 0; s < steps; ++s) {
            rms_tau[s] = std::sqrt(rms_tau[s] / rows[s].size());
            if (rms_tau[s] < rms_tau[sb]) sb = s;
            if (rms_tau[s] > rms_tau[sw]) sw = s;
        }
        size_t ipk = 0;
        for (size_t i = 1; i < pulse.size(); ++i) if (pulse[i] > pulse[ipk]) ipk = i;
        auto at_or_nan = [&](long i) { return (i < 0 || i >= static_cast<long>(pulse.size())) ? std::nan("") : pulse[i] * 1e3; };
        double first = 0, last = 0;
        for (size_t s = 0; s < steps; ++s) {
            first = std::max(first, std::fabs(pulse[s]));
            last = std::max(last, std::fabs(pulse[(N - 1) * steps + s]));
        }
        const double t0_ps = lead * ui * 1e12, dt_ps = dt * 1e12;

        std::printf("pulse_t0_ps = %.6g\n", t0_ps);
        std::printf("pulse_dt_ps = %.6g\n", dt_ps);
        std::printf("pulse_mv =");
        for (double x : pulse) std::printf(" %.6g", x * 1e3);
        std::printf("\n");
        std::printf("dc_mv = %.6g\n", dc * 1e3);
        std::printf("pulse_fit_rms_mv = %.6g\n", std::sqrt(ss / samples) * 1e3);
        std::printf("pulse_fit_max_mv = %.6g\n", worst * 1e3);
        std::printf("pulse_peak_mv = %.6g\n", pulse[ipk] * 1e3);
        std::printf("pulse_peak_ps = %.6g\n", t0_ps + ipk * dt_ps);
        std::printf("pulse_pre1_mv = %.6g\n", at_or_nan(static_cast<long>(ipk) - static_cast<long>(steps)));
        std::printf("pulse_post1_mv = %.6g\n", at_or_nan(static_cast<long>(ipk + steps)));
        std::printf("pulse_post2_mv = %.6g\n", at_or_nan(static_cast<long>(ipk + 2 * steps)));
        std::printf("pulse_first_ui_max_mv = %.6g\n", first * 1e3);
        std::printf("pulse_last_ui_max_mv = %.6g\n", last * 1e3);
        std::printf("fit_rows = %zu\n", fewest);
        std::printf("fit_samples = %zu\n", samples);
        std::printf("fit_rms_offset_mv =");
        for (double x : rms_tau) std::printf(" %.4g", x * 1e3);
        std::printf("\n");
        std::printf("fit_rms_best_mv = %.4g\nfit_rms_best_ps = %.6g\n", rms_tau[sb] * 1e3, sb * dt_ps);
        std::printf("fit_rms_worst_mv = %.4g\nfit_rms_worst_ps = %.6g\n", rms_tau[sw] * 1e3, sw * dt_ps);
        return 0;
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "pulsefit: %s\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "pulsefit: %s\n", e.what());
        return 1;
    }
}
