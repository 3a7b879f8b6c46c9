// test_channel: each bench channel model's transient pulse response against an inverse DFT of its S21 from
// .ac: benches/models/channel.sp (7db, subckt channel), channel_3db.sp (3db) and channel_16db.sp (16db).
//
// At run time the test writes, for each channel, two ngspice decks around its file, both with 50 ohm a side
// at source and load and a differential drive (an EMF of +-e/2 a side):
//   ac:   .ac lin from 0 to 40 GHz in 10 MHz steps (4001 points); Sdd21(f) = (V(outp) - V(outn)) / (Vsrc/2)
//   tran: a differential trapezoid of 1 V, 100 ps wide between 50% points, 30 ps 0-100% edges, starting at
//         100 ps, in 0.5 ps steps to the channel's end time (4 ns for 7db, 3 ns for 3db, 5.5 ns for 16db:
//         the comparison window below ends 1.5 ns after the peak, which comes later on a longer line)
// and reads both raw files with tools/rawfile. The reference is the inverse DFT (a plain sum over the 4001
// frequencies, no FFT library) of Sdd21(f) X(f) / 2, X(f) = W sinc(f W) sinc(f tr) exp(-j 2 pi f tc) the
// trapezoid's exact spectrum, evaluated on the transient's 0.5 ps grid. Pass: peak amplitude within 3%, peak
// time within 5 ps, RMS difference over the pulse (peak - 0.5 ns to peak + 1.5 ns) within 2% of the peak.
// The pulse's delay (peak time minus the input pulse's centre) must lie in the channel's own range (7db 1.0
// to 1.4 ns, 3db 0.4 to 0.7 ns, 16db 2.6 to 3.2 ns: each about its group delay at 5 GHz, 1.21, 0.49 and
// 2.81 ns).
// The comparison must also fail on known-wrong references, on every channel: Sdd21 scaled by 2, the pulse
// width doubled, the phase's sign flipped (the exponent's sign), a 10 ps shift. A missing ngspice, a failing
// deck and a truncated raw file are failures (each case below checks, on the 7db channel's files, that they
// are refused, never skipped).
// One line per case, then "N passed, N failed"; exit status 1 if any case failed.
#include "rawfile.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#ifndef ROOT_DIR
#error "ROOT_DIR (the project root) must be defined by the Makefile"
#endif

namespace fs = std::filesystem;
using cplx = std::complex<double>;

namespace {

int n_pass = 0, n_fail = 0;

void report(bool ok, const std::string& name, const std::string& detail) {
    (ok ? n_pass : n_fail)++;
    std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.c_str());
    std::fflush(stdout);
}

// A case: body returns true on a pass and says what it saw in detail; any exception fails it.
void run_case(const std::string& name, const std::function<bool(std::string&)>& body) {
    std::string detail;
    bool ok = false;
    try {
        ok = body(detail);
    } catch (const std::exception& e) {
        detail = std::string("exception: ") + e.what();
        ok = false;
    }
    report(ok, name, detail);
}

std::string fmt(const char* f, double a, double b = 0, double c = 0, double d = 0) {
    char buf[256];
    std::snprintf(buf, sizeof buf, f, a, b, c, d);
    return buf;
}

// The pulse that the transient deck drives and whose spectrum the reference uses.
struct Pulse {
    double amp_v = 1.0;       // differential EMF
    double start_s = 100e-12; // start of the rising ramp
    double edge_s = 30e-12;   // 0-100% ramp
    double width_s = 100e-12; // between 50% points
    double center() const { return start_s + edge_s / 2 + width_s / 2; }
    // PWL corners of one side (half the differential EMF; the n side is its negative).
    std::string pwl(double sign) const {
        double a = sign * amp_v / 2, t1 = start_s + edge_s, t2 = start_s + width_s, t3 = t2 + edge_s;
        std::ostringstream s;
        s.precision(12);
        s << "pwl(0 0 " << start_s << " 0 " << t1 << " " << a << " " << t2 << " " << a << " " << t3 << " 0)";
        return s.str();
    }
};

double sinc(double x) { return x == 0 ? 1.0 : std::sin(M_PI * x) / (M_PI * x); }

cplx pulse_spectrum(const Pulse& p, double f) {
    return p.amp_v * p.width_s * sinc(f * p.width_s) * sinc(f * p.edge_s) *
           std::polar(1.0, -2 * M_PI * f * p.center());
}

// Runs ngspice on deck in dir; throws if ngspice is missing, fails, or wrote no raw file.
void run_ngspice(const std::string& ngspice, const fs::path& dir, const std::string& deck,
                 const std::string& raw_name) {
    std::string cmd = "cd '" + dir.string() + "' && '" + ngspice + "' -b '" + deck + "' > '" + deck +
                      ".log' 2>&1";
    int rc = std::system(cmd.c_str());
    if (rc == -1) throw std::runtime_error("could not start a shell for ngspice");
    if (!WIFEXITED(rc) || WEXITSTATUS(rc) != 0)
        throw std::runtime_error(ngspice + " on " + deck + " failed (exit " +
                                 std::to_string(WIFEXITED(rc) ? WEXITSTATUS(rc) : -1) + "), log " +
                                 (dir / (deck + ".log")).string());
    if (!fs::exists(dir / raw_name))
        throw std::runtime_error(ngspice + " on " + deck + " wrote no " + raw_name);
}

// A channel under test: its name in the project's scripts, file, subcircuit, the transient's end and the
// range of its pulse delay.
struct Channel {
    std::string name, file, subckt;
    double t_end_s, delay_lo_s, delay_hi_s;
    std::string model() const { return (fs::path(ROOT_DIR) / file).string(); }
};

const std::vector<Channel> channels = {
    {"7db", "benches/models/channel.sp", "channel", 4e-9, 1.0e-9, 1.4e-9},
    {"3db", "benches/models/channel_3db.sp", "channel_3db", 3e-9, 0.4e-9, 0.7e-9},
    {"16db", "benches/models/channel_16db.sp", "channel_16db", 5.5e-9, 2.6e-9, 3.2e-9},
};

// The two decks. The model path is a parameter so that a case can point it at a missing file.
std::string deck_common(const std::string& model, const std::string& subckt, const std::string& title) {
    return "* " + title + "\n.include \"" + model + "\"\n" +
           "Rsrc_p src_p inp 50\nRsrc_n src_n inn 50\n"
           "Xch inp inn outp outn 0 " + subckt + "\nRload_p outp 0 50\nRload_n outn 0 50\n";
}

std::string deck_ac(const std::string& model, const std::string& subckt, const std::string& raw_name) {
    return deck_common(model, subckt, "channel S21 for the pulse test") +
           "Vsrc_p src_p 0 dc 0 ac 0.5\nVsrc_n src_n 0 dc 0 ac 0.5 180\n"
           ".control\nset num_threads=1\nset filetype=binary\nac lin 4001 0 40e9\n"
           "write " + raw_name + " v(outp) v(outn) v(src_p) v(src_n)\n.endc\n.end\n";
}

std::string deck_tran(const std::string& model, const std::string& subckt, const Pulse& p, double t_end_s,
                      const std::string& raw_name) {
    std::ostringstream tend;
    tend.precision(12);
    tend << t_end_s;
    return deck_common(model, subckt, "channel pulse for the pulse test") + "Vsrc_p src_p 0 " + p.pwl(+1) + "\n" +
           "Vsrc_n src_n 0 " + p.pwl(-1) + "\n" +
           ".control\nset num_threads=1\nset filetype=binary\ntran 0.5p " + tend.str() + " 0 0.5p\n"
           "write " + raw_name + " v(outp) v(outn)\n.endc\n.end\n";
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

// Sdd21 on the ac grid.
struct Sweep {
    std::vector<double> f;
    std::vector<cplx> s21;
};

Sweep sweep_from(const raw::Plot& ac) {
    if (!ac.complex) throw std::runtime_error("ac plot is not complex");
    Sweep s;
    int iop = ac.index("v(outp)"), ion = ac.index("v(outn)"), isp = ac.index("v(src_p)"),
        isn = ac.index("v(src_n)");
    for (size_t k = 0; k < ac.points; ++k) {
        double f = ac.re[0][k];
        cplx vout(ac.re[iop][k] - ac.re[ion][k], ac.im[iop][k] - ac.im[ion][k]);
        cplx vsrc(ac.re[isp][k] - ac.re[isn][k], ac.im[isp][k] - ac.im[isn][k]);
        if (std::abs(vsrc) < 1e-12) throw std::runtime_error("ac source is zero at point " + std::to_string(k));
        s.f.push_back(f);
        s.s21.push_back(vout / (vsrc / 2.0));
    }
    return s;
}

// Inverse DFT of S21(f) X(f) / 2 at times t (trapezoid weights on the uniform grid 0..fmax): the
// differential output into the matched load.
std::vector<double> reference(const Sweep& s, const Pulse& p, const std::vector<double>& t, double scale = 1,
                              bool flip_phase = false) {
    size_t n = s.f.size();
    if (n < 3) throw std::runtime_error("sweep too short");
    double df = s.f[1] - s.f[0];
    for (size_t k = 1; k < n; ++k)
        if (std::abs(s.f[k] - s.f[k - 1] - df) > 1e-6 * df) throw std::runtime_error("ac sweep is not uniform");
    if (std::abs(s.f[0]) > 1e-6 * df) throw std::runtime_error("ac sweep does not start at 0 Hz");
    std::vector<cplx> y(n);
    for (size_t k = 0; k < n; ++k) {
        cplx h = flip_phase ? std::conj(s.s21[k]) : s.s21[k];
        y[k] = scale * h * pulse_spectrum(p, s.f[k]) / 2.0;
    }
    std::vector<double> out(t.size());
    for (size_t i = 0; i < t.size(); ++i) {
        double acc = 0;
        cplx step = std::polar(1.0, 2 * M_PI * df * t[i]), e = 1;
        for (size_t k = 0; k < n; ++k) {
            double w = (k == 0) ? 1.0 : (k == n - 1 ? 1.0 : 2.0);  // one-sided sum; the ends count once
            acc += w * (y[k] * e).real();
            e *= step;
            if ((k & 255) == 255) e = std::polar(1.0, 2 * M_PI * df * t[i] * (k + 1));  // keep e exact
        }
        out[i] = acc * df;
    }
    return out;
}

// The transient's differential output on the uniform grid t (linear interpolation).
std::vector<double> transient_on(const raw::Plot& tr, const std::vector<double>& t) {
    int ip = tr.index("v(outp)"), in = tr.index("v(outn)");
    const std::vector<double>& ts = tr.re[0];
    if (tr.points < 100) throw std::runtime_error("transient has too few points");
    if (ts.back() < t.back()) throw std::runtime_error("transient ends before the comparison window");
    std::vector<double> out(t.size());
    size_t j = 0;
    for (size_t i = 0; i < t.size(); ++i) {
        while (j + 1 < ts.size() && ts[j + 1] < t[i]) ++j;
        double a = ts[j], b = ts[std::min(j + 1, ts.size() - 1)];
        double u = b > a ? (t[i] - a) / (b - a) : 0;
        double vp = tr.re[ip][j] + u * (tr.re[ip][std::min(j + 1, ts.size() - 1)] - tr.re[ip][j]);
        double vn = tr.re[in][j] + u * (tr.re[in][std::min(j + 1, ts.size() - 1)] - tr.re[in][j]);
        out[i] = vp - vn;
    }
    return out;
}

struct Compare {
    double peak_tran = 0, peak_ref = 0, t_tran = 0, t_ref = 0, rms = 0;
    bool amp_ok = false, time_ok = false, rms_ok = false;
    bool ok() const { return amp_ok && time_ok && rms_ok; }
    std::string text() const {
        return fmt("peak %.4f V at %.1f ps (tran) vs %.4f V", peak_tran, t_tran * 1e12, peak_ref) +
               fmt(" at %.1f ps (DFT): amplitude %+.2f%%, time %+.1f ps, RMS difference %.2f%% of peak", t_ref * 1e12,
                   100 * (peak_tran / peak_ref - 1), (t_tran - t_ref) * 1e12, 100 * rms / std::abs(peak_ref));
    }
};

Compare compare(const std::vector<double>& t, const std::vector<double>& tran, const std::vector<double>& ref) {
    Compare c;
    size_t it = std::max_element(tran.begin(), tran.end()) - tran.begin();
    size_t ir = std::max_element(ref.begin(), ref.end()) - ref.begin();
    c.peak_tran = tran[it];
    c.peak_ref = ref[ir];
    c.t_tran = t[it];
    c.t_ref = t[ir];
    double sum = 0;
    size_t n = 0;
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] >= c.t_ref - 0.5e-9 && t[i] <= c.t_ref + 1.5e-9) {
            sum += (tran[i] - ref[i]) * (tran[i] - ref[i]);
            ++n;
        }
    if (n == 0 || !(c.peak_ref > 0)) throw std::runtime_error("empty comparison window or no positive peak");
    c.rms = std::sqrt(sum / n);
    c.amp_ok = std::abs(c.peak_tran / c.peak_ref - 1) <= 0.03;
    c.time_ok = std::abs(c.t_tran - c.t_ref) <= 5e-12;
    c.rms_ok = c.rms <= 0.02 * c.peak_ref;
    return c;
}

}  // namespace

int main() {
    const char* env = std::getenv("NGSPICE");
    const std::string ngspice = env && *env ? env : "ngspice";
    // a fresh folder under $TMPDIR (or the system's temporary folder), as tests/tools/check.hpp makes one
    const char* tmpdir = std::getenv("TMPDIR");
    std::string tmpl_text = std::string(tmpdir && *tmpdir ? tmpdir : "/tmp") + "/test_channel.XXXXXX";
    std::vector<char> tmpl(tmpl_text.begin(), tmpl_text.end());
    tmpl.push_back('\0');
    if (!mkdtemp(tmpl.data())) {
        report(false, "temporary folder", "mkdtemp failed");
        std::printf("%d passed, %d failed\n", n_pass, n_fail);
        return 1;
    }
    const fs::path dir = tmpl.data();
    const Pulse pulse;

    for (const Channel& ch : channels) {
        const std::string pre = ch.name + ": ", ac_raw = "ac_" + ch.name + ".raw", tran_raw = "tran_" + ch.name + ".raw";
        const std::string ac_deck = "ac_" + ch.name + ".sp", tran_deck = "tran_" + ch.name + ".sp";
        // The two simulations; their failures fail every case that needs them.
        std::vector<raw::Plot> ac_plots, tran_plots;
        run_case(pre + "ac sweep of the channel (0 to 40 GHz, 10 MHz steps)", [&](std::string& d) {
            write_file(dir / ac_deck, deck_ac(ch.model(), ch.subckt, ac_raw));
            run_ngspice(ngspice, dir, ac_deck, ac_raw);
            ac_plots = raw::read((dir / ac_raw).string());
            const raw::Plot& p = ac_plots.at(0);
            d = fmt("%.0f points, complex %.0f, last %.3f GHz", p.points, p.complex, p.re[0].back() / 1e9);
            return p.points == 4001 && p.complex && std::abs(p.re[0].back() - 40e9) < 1;
        });
        run_case(pre + "transient of a 100 ps pulse with 30 ps edges", [&](std::string& d) {
            write_file(dir / tran_deck, deck_tran(ch.model(), ch.subckt, pulse, ch.t_end_s, tran_raw));
            run_ngspice(ngspice, dir, tran_deck, tran_raw);
            tran_plots = raw::read((dir / tran_raw).string());
            const raw::Plot& p = tran_plots.at(0);
            d = fmt("%.0f points to %.3f ns", p.points, p.re[0].back() * 1e9);
            return p.points > 2 * ch.t_end_s / 1e-12 && p.re[0].back() >= ch.t_end_s * (1 - 1e-9);
        });

        std::vector<double> t;  // 0 to 0.1 ns before the transient's end, in 0.5 ps steps
        const int n_t = static_cast<int>(std::lround((ch.t_end_s - 0.1e-9) / 0.5e-12));
        for (int i = 0; i <= n_t; ++i) t.push_back(i * 0.5e-12);
        std::vector<double> tran, ref;
        Sweep sweep;
        bool have = false;
        run_case(pre + "reference: inverse DFT of S21 times the pulse spectrum", [&](std::string& d) {
            sweep = sweep_from(ac_plots.at(0));
            ref = reference(sweep, pulse, t);
            tran = transient_on(tran_plots.at(0), t);
            have = true;
            double i5 = 5e9 / (sweep.f[1] - sweep.f[0]);
            d = fmt("|Sdd21| at 5 GHz %.3f dB, reference peak %.4f V", -20 * std::log10(std::abs(sweep.s21.at(size_t(i5)))),
                    *std::max_element(ref.begin(), ref.end()));
            return true;
        });

        Compare good;
        if (have) good = compare(t, tran, ref);
        run_case(pre + "pulse peak amplitude within 3%", [&](std::string& d) {
            if (!have) { d = "no data"; return false; }
            d = good.text();
            return good.amp_ok;
        });
        run_case(pre + "pulse peak time within 5 ps", [&](std::string& d) {
            if (!have) { d = "no data"; return false; }
            d = fmt("tran %.1f ps, DFT %.1f ps", good.t_tran * 1e12, good.t_ref * 1e12);
            return good.time_ok;
        });
        run_case(pre + "RMS difference over the pulse within 2% of the peak", [&](std::string& d) {
            if (!have) { d = "no data"; return false; }
            d = fmt("%.3f%% of peak (%.2f mV)", 100 * good.rms / good.peak_ref, good.rms * 1e3);
            return good.rms_ok;
        });
        run_case(pre + "pulse delay (peak time minus the input pulse's centre)", [&](std::string& d) {
            if (!have) { d = "no data"; return false; }
            d = fmt("%.1f ps; peak %.1f%% of the matched input's 0.5 V", (good.t_tran - pulse.center()) * 1e12,
                    100 * good.peak_tran / (pulse.amp_v / 2));
            return good.t_tran - pulse.center() > ch.delay_lo_s && good.t_tran - pulse.center() < ch.delay_hi_s;
        });

        // Known-wrong references must fail the comparison.
        auto must_fail = [&](const std::string& name, const std::function<std::vector<double>()>& wrong) {
            run_case(pre + name, [&](std::string& d) {
                if (!have) { d = "no data"; return false; }
                Compare c = compare(t, tran, wrong());
                d = "comparison " + std::string(c.ok() ? "passed (wrong)" : "failed (right)") + ": " + c.text();
                return !c.ok();
            });
        };
        must_fail("S21 scaled by 2 is caught", [&] { return reference(sweep, pulse, t, 2.0); });
        must_fail("S21 scaled by 0.5 is caught", [&] { return reference(sweep, pulse, t, 0.5); });
        must_fail("pulse width doubled is caught", [&] {
            Pulse wide = pulse;
            wide.width_s *= 2;
            return reference(sweep, wide, t);
        });
        must_fail("phase sign flipped is caught", [&] { return reference(sweep, pulse, t, 1.0, true); });
        must_fail("a 10 ps shift is caught", [&] {
            Pulse late = pulse;
            late.start_s += 10e-12;
            return reference(sweep, late, t);
        });
    }

    // Inputs that must be refused.
    run_case("truncated ac raw is refused", [&](std::string& d) {
        fs::path src = dir / "ac_7db.raw", cut = dir / "ac_cut.raw";
        if (!fs::exists(src)) { d = "no ac_7db.raw to cut"; return false; }
        std::ifstream in(src, std::ios::binary);
        std::string bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
        write_file(cut, bytes.substr(0, bytes.size() * 2 / 3));
        try {
            raw::read(cut.string());
        } catch (const std::runtime_error& e) {
            d = std::string("threw: ") + e.what();
            return true;
        }
        d = "read without error";
        return false;
    });
    run_case("missing ngspice is a failure", [&](std::string& d) {
        try {
            write_file(dir / "missing.sp", deck_ac(channels.at(0).model(), channels.at(0).subckt, "missing.raw"));
            run_ngspice((dir / "no-such-ngspice").string(), dir, "missing.sp", "missing.raw");
        } catch (const std::runtime_error& e) {
            d = std::string("threw: ") + e.what();
            return true;
        }
        d = "did not throw";
        return false;
    });
    run_case("a deck whose channel file is missing is a failure", [&](std::string& d) {
        write_file(dir / "bad.sp", deck_ac((dir / "no_channel.sp").string(), "channel", "bad.raw"));
        try {
            run_ngspice(ngspice, dir, "bad.sp", "bad.raw");
        } catch (const std::runtime_error& e) {
            d = std::string("threw: ") + e.what();
            return true;
        }
        d = "did not throw";
        return false;
    });

    if (n_fail == 0) {
        std::error_code ec;
        fs::remove_all(dir, ec);
    } else {
        std::printf("(work files kept in %s)\n", dir.c_str());
    }
    std::printf("%d passed, %d failed\n", n_pass, n_fail);
    return n_fail ? 1 : 0;
}
