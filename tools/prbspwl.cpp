// prbspwl: the far end's bit stream as an ngspice PWL, for the lane bench's tx model input `din`.
//
//   prbspwl --bits N --ui S --ramp S [--prbs 7] [--seed 127]
//
// Bit k of bits::prbs7 (the same generator that bitcheck compares with) occupies [k ui, (k+1) ui); its level
// is +1 for a 1 and -1 for a 0. A change of level is a linear ramp from k ui to k ui + ramp (50 ps for the
// far end's 30 ps 20-80% edges). The list starts at 0 V (the far end's mid level) at t = 0 and ramps to bit
// 0's level by t = ramp, so that the operating point leaves no data level on the far end's coupling
// capacitors. Prints "time value" pairs, one a line, for a PWL( ... ) list.
#include <cstdio>
#include <exception>
#include <vector>

#include "bits.hpp"
#include "cli.hpp"

int main(int argc, char** argv) {
    try {
        cli::Args args(argc, argv, {"bits", "ui", "ramp", "prbs", "seed"});
        if (!args.positional.empty()) throw cli::Usage("no positional argument is taken");
        const size_t n = args.whole("bits", 0);
        const double ui_s = args.number("ui");
        const double ramp_s = args.number("ramp");
        if (args.whole("prbs", 7) != 7) throw cli::Usage("--prbs: only 7 is served");
        if (n < 2) throw cli::Usage("--bits: at least 2");
        if (!(ui_s > 0) || !(ramp_s > 0) || ramp_s >= ui_s) throw cli::Usage("need 0 < ramp < ui");
        const std::vector<int> b = bits::prbs7(n, static_cast<unsigned>(args.whole("seed", 0x7F)));
        auto level = [](int bit) { return bit ? 1.0 : -1.0; };
        std::printf("0 0\n");
        std::printf("%.6e %g\n", ramp_s, level(b[0]));
        for (size_t k = 1; k < n; ++k) {
            if (b[k] == b[k - 1]) continue;
            std::printf("%.6e %g\n", k * ui_s, level(b[k - 1]));
            std::printf("%.6e %g\n", k * ui_s + ramp_s, level(b[k]));
        }
        std::printf("%.6e %g\n", n * ui_s, level(b[n - 1]));
        return 0;
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "prbspwl: %s\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "prbspwl: %s\n", e.what());
        return 1;
    }
}
