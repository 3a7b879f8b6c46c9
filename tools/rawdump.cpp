// rawdump: columns of an ngspice raw file's transient vectors as text, for plots.
//   rawdump RAW VEC [VEC ...] [--from S] [--to S] [--plot N]
// Prints one line a point in [from, to]: the time, then each vector's value ("%.9g", space separated).
// Exits 1 on a missing file or vector, a truncated raw, or a plot that is not a transient; 2 on a usage
// error. Nothing is printed on an error.
#include <cstdio>
#include <exception>
#include <limits>
#include <string>
#include <vector>

#include "cli.hpp"
#include "rawfile.hpp"

int main(int argc, char** argv) {
    try {
        cli::Args args(argc, argv, {"from", "to", "plot"});
        if (args.positional.size() < 2) throw cli::Usage("RAW and at least one VEC needed");
        raw::Plot plot = raw::read_plot(args.positional[0], args.whole("plot", 0));
        if (plot.complex || plot.types[0] != "time")
            throw std::runtime_error("plot '" + plot.plotname + "' is not a transient");
        std::vector<const std::vector<double>*> cols;
        for (size_t i = 1; i < args.positional.size(); ++i) cols.push_back(&plot.real(args.positional[i]));
        const double from = args.number("from", -std::numeric_limits<double>::infinity());
        const double to = args.number("to", std::numeric_limits<double>::infinity());
        const std::vector<double>& t = plot.re[0];
        std::string out;
        char buf[64];
        for (size_t k = 0; k < t.size(); ++k) {
            if (t[k] < from || t[k] > to) continue;
            std::snprintf(buf, sizeof buf, "%.9g", t[k]);
            out += buf;
            for (const auto* c : cols) {
                std::snprintf(buf, sizeof buf, " %.9g", (*c)[k]);
                out += buf;
            }
            out += '\n';
        }
        std::fputs(out.c_str(), stdout);
        return 0;
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "rawdump: %s\nusage: rawdump RAW VEC [VEC ...] [--from S] [--to S] [--plot N]\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "rawdump: %s\n", e.what());
        return 1;
    }
}
