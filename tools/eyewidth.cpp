// eyewidth: horizontal eye width of a differential (or single-ended) NRZ waveform in an ngspice raw file.
//   eyewidth RAW VECP VECN --ui 100e-12 --from T --to T [--vth V] [--plot N]
//   eyewidth RAW VEC --ui 100e-12 --from T --to T --vth V        (single-ended; also VECN "0" or --vecn 0)
// Measures v = VECP - VECN (or VEC) against vth (default 0 V), see eye.hpp. Prints
//   eye_width_ui = X     eye_centre_ps = X     eye_crossings = N
// With --clock CKP[,CKN] (a sampling clock in the same raw, differential if CKN is given) it also prints
//   clock_phase_ps = X (its rising crossings' phase modulo ui)   sampling_offset_ps = X (clock - centre)
// and exits 0; on any error (file, vector, truncated raw, fewer than 2 crossings) prints a message on
// stderr, prints no figure, and exits 1 (2 for a usage error).
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "cli.hpp"
#include "eye.hpp"
#include "rawfile.hpp"

static const char* usage =
    "usage: eyewidth RAW VECP [VECN|0] --ui S --from S --to S [--vth V] [--vecn NAME|0] [--plot N]\n"
    "                [--clock CKP[,CKN]]\n";

static int run(int argc, char** argv) {
    cli::Args args(argc, argv, {"ui", "from", "to", "vth", "vecn", "plot", "clock"});
    if (args.positional.size() < 2 || args.positional.size() > 3) throw cli::Usage("RAW and VECP needed");
    const std::string path = args.positional[0], vecp = args.positional[1];
    std::string vecn = args.positional.size() == 3 ? args.positional[2] : "0";
    if (args.has("vecn")) {
        if (args.positional.size() == 3) throw cli::Usage("VECN given twice (positional and --vecn)");
        vecn = args.text("vecn");
    }
    const double ui_s = args.number("ui"), from_s = args.number("from"), to_s = args.number("to");
    const double vth = args.number("vth", 0.0);

    raw::Plot plot = raw::read_plot(path, args.whole("plot", 0));
    if (plot.complex || plot.types[0] != "time")
        throw std::runtime_error("plot '" + plot.plotname + "' of " + path + " is not a transient");
    std::vector<double> v = plot.real(vecp);
    if (vecn != "0") {
        const std::vector<double>& n = plot.real(vecn);
        for (size_t i = 0; i < v.size(); ++i) v[i] -= n[i];
    }
    eye::Eye e = eye::measure(plot.re[0], v, ui_s, from_s, to_s, vth);
    // Everything is measured before anything is printed: an error prints no figure.
    double phase_s = 0;
    const bool with_clock = args.has("clock");
    if (with_clock) {
        const std::string spec = args.text("clock");
        const size_t comma = spec.find(',');
        std::vector<double> ck = plot.real(spec.substr(0, comma));
        if (comma != std::string::npos) {
            const std::vector<double>& ckn = plot.real(spec.substr(comma + 1));
            for (size_t i = 0; i < ck.size(); ++i) ck[i] -= ckn[i];
        }
        phase_s = eye::clock_phase(plot.re[0], ck, ui_s, from_s, to_s, 0.0);
    }
    std::printf("eye_width_ui = %.4f\neye_centre_ps = %.3f\neye_crossings = %zu\n", e.width_ui,
                e.centre_s * 1e12, e.crossings);
    if (with_clock)
        std::printf("clock_phase_ps = %.3f\nsampling_offset_ps = %.3f\n", phase_s * 1e12,
                    eye::sampling_offset(phase_s, e.centre_s, ui_s) * 1e12);
    return 0;
}

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "eyewidth: %s\n%s", e.what(), usage);
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "eyewidth: %s\n", e.what());
        return 1;
    }
}
