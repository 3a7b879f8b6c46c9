// bitcheck: recover the lane's output words from an ngspice raw file and count errors against PRBS7.
//   bitcheck RAW --clock ck250 --vth 0.6 --bits d0:d39 --from T --to T
//            [--edges e0:e39] [--delay 1e-9] [--vmargin V] [--skip-words N] [--prbs 7] [--seed 127] [--plot N]
// Samples every output --delay after each rising crossing of the clock through --vth in [--from, --to]
// (a bit within --vmargin of vth, default 0.2 x vth = 10 % of vdd for vth = vdd/2, is undecided and an
// error), drops the first --skip-words words, and compares the stream with PRBS7 at its best offset
// (see bits.hpp). Prints
//   errors = N   bits = N   offset = L   second_best = N   undecided = N   words = N
// With --edges (as many edge outputs as --bits, edge bit i sampled between data bits i and i+1), the edge
// stream is sampled at the same instants and judged at the data's offset (bits.hpp, "Edges"), and it also
// prints
//   edge_errors = N   edge_bits = N   edge_transitions = N   edge_late = N   edge_undecided = N
// and exits 0 whatever the error count; exits 1 on any error (file, vector, truncated raw, no clock edge)
// and 2 on a usage error, printing no figure.
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "bits.hpp"
#include "cli.hpp"
#include "rawfile.hpp"

static const char* usage =
    "usage: bitcheck RAW --clock NAME --vth V --bits d0:d39 --from S --to S [--delay S] [--vmargin V]\n"
    "                [--edges e0:e39] [--skip-words N] [--prbs 7] [--seed N] [--plot N]\n";

static int run(int argc, char** argv) {
    cli::Args args(argc, argv,
                   {"clock", "vth", "bits", "edges", "from", "to", "delay", "vmargin", "skip-words", "prbs", "seed", "plot"});
    if (args.positional.size() != 1) throw cli::Usage("one RAW file needed");
    const double vth = args.number("vth"), from_s = args.number("from"), to_s = args.number("to");
    const double delay_s = args.number("delay", 1e-9), vmargin = args.number("vmargin", 0.2 * vth);
    const unsigned long skip = args.whole("skip-words", 0), seed = args.whole("seed", 0x7F);
    if (seed == 0 || seed > 0x7F) throw cli::Usage("--seed: PRBS7 seeds are 1 .. 127");
    if (args.whole("prbs", 7) != 7) throw cli::Usage("--prbs: only 7 is compared (PRBS31 is not searched)");

    raw::Plot plot = raw::read_plot(args.positional[0], args.whole("plot", 0));
    if (plot.complex || plot.types[0] != "time")
        throw std::runtime_error("plot '" + plot.plotname + "' is not a transient");
    int clock = plot.index(args.text("clock"));
    std::vector<int> bit_vars;
    for (const std::string& name : bits::parse_names(args.text("bits"))) bit_vars.push_back(plot.index(name));

    std::vector<int> edge_vars;
    if (args.has("edges")) {
        for (const std::string& name : bits::parse_names(args.text("edges"))) edge_vars.push_back(plot.index(name));
        if (edge_vars.size() != bit_vars.size())
            throw cli::Usage("--edges names " + std::to_string(edge_vars.size()) + " outputs and --bits " +
                             std::to_string(bit_vars.size()) + ": one edge output a data output");
    }

    bits::Words w = bits::sample_words(plot, clock, bit_vars, vth, vmargin, delay_s, from_s, to_s);
    if (skip >= w.words.size())
        throw std::runtime_error(std::to_string(w.words.size()) + " words in the window, --skip-words " +
                                 std::to_string(skip) + " leaves none");
    bits::Compare c = bits::compare_prbs7(bits::stream(w, skip), static_cast<unsigned>(seed));
    bits::EdgeCompare e;
    if (!edge_vars.empty()) {  // sampled and judged before anything is printed, so that a failure prints no figure
        bits::Words we = bits::sample_words(plot, clock, edge_vars, vth, vmargin, delay_s, from_s, to_s);
        e = bits::compare_edges(bits::stream(we, skip), bits::prbs7(127, static_cast<unsigned>(seed)), c.offset);
    }
    std::printf("errors = %zu\nbits = %zu\noffset = %zu\nsecond_best = %zu\nundecided = %zu\nwords = %zu\n",
                c.errors, c.bits, c.offset, c.second_best, c.undecided, w.words.size() - skip);
    if (!edge_vars.empty())
        std::printf("edge_errors = %zu\nedge_bits = %zu\nedge_transitions = %zu\nedge_late = %zu\nedge_undecided = %zu\n",
                    e.errors, e.bits, e.transitions, e.late, e.undecided);
    return 0;
}

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "bitcheck: %s\n%s", e.what(), usage);
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "bitcheck: %s\n", e.what());
        return 1;
    }
}
