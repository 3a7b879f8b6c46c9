// vterm: terminal-voltage check of a unit deck's CMOS nodes (benches/unit/run.sh calls it).
//   vterm RAW NODES VDD
// RAW: an ngspice raw file holding one real plot, the deck's transient (`write vterm.raw`; binary or ascii);
// NODES: a file whose words are the node names to check, glob patterns allowed (`x1.*`; `*`, `?` and
// `[...]`, `[!...]` as Python's fnmatch has them, with no escape character), each tried as written and in
// lower case against the raw file's names with any `v( )` taken off; the scale (time) is never checked.
// VDD: the deck's vdd, in volts. Prints, over every checked node and every time point:
//   vterm_node_max_v   the highest node voltage (against vss = 0)
//   vterm_node_min_v   the lowest node voltage
//   vterm_rail_max_v   the largest voltage between a checked node and a rail: max(highest, vdd - lowest);
//                      a terminal pair of two checked nodes can see more only while one overshoots and the
//                      other undershoots at once, which the node extremes above bound
//   vterm_nodes        how many nodes were checked
// and, as a comment, the nodes that reach the two extremes (the first in the raw file's order on a tie).
// It judges no device: a node against a rail is no device's terminal voltage; tools/mosv judges each
// 1.2 V device's own terminal voltages against the kit's rating.
// Exits 1, printing no figure, when the raw file can't be read or parsed, holds more than one plot or a
// complex one, or a checked node holds a value that is not finite; when NODES can't be read or no node
// matches. Exits 2 on a usage error (a VDD that is not a number included).
#include <cctype>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "cli.hpp"
#include "glob.hpp"
#include "rawfile.hpp"

namespace {

using globmatch::glob;

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        cli::Args args(argc, argv, {});
        if (args.positional.size() != 3) throw cli::Usage("RAW, NODES and VDD needed");
        const std::string& raw_path = args.positional[0];
        const std::string& nodes_path = args.positional[1];
        double vdd;
        if (!cli::parse_number(args.positional[2], vdd) || !std::isfinite(vdd))
            throw cli::Usage("VDD: not a number: '" + args.positional[2] + "'");

        const std::vector<raw::Plot> plots = raw::read(raw_path);
        if (plots.size() != 1)
            throw std::runtime_error("raw file " + raw_path + ": " + std::to_string(plots.size()) +
                                     " plots, one expected");
        const raw::Plot& plot = plots[0];
        if (plot.complex) throw std::runtime_error("raw file " + raw_path + ": complex data");
        std::vector<std::string> pats;
        std::ifstream in(nodes_path);
        if (!in) throw std::runtime_error("node list " + nodes_path + ": cannot open");
        for (std::string w; in >> w;) pats.push_back(w);
        if (in.bad()) throw std::runtime_error("node list " + nodes_path + ": cannot read");

        std::vector<std::string> bare;
        for (const std::string& n : plot.names) {
            const bool v_of = n.size() >= 3 && n.compare(0, 2, "v(") == 0 && n.back() == ')';
            bare.push_back(v_of ? n.substr(2, n.size() - 3) : n);
        }
        std::vector<size_t> sel;
        for (size_t j = 1; j < bare.size(); ++j)
            for (const std::string& p : pats)
                if (glob(lower(p), bare[j]) || glob(p, bare[j])) {
                    sel.push_back(j);
                    break;
                }
        if (sel.empty()) {
            std::string list;
            for (const std::string& p : pats) list += (list.empty() ? "" : " ") + p;
            throw std::runtime_error("no node of " + raw_path + " matches [" + list + "]");
        }

        size_t hi = sel[0], lo = sel[0];
        double vmax = -std::numeric_limits<double>::infinity(), vmin = std::numeric_limits<double>::infinity();
        for (size_t j : sel)
            for (double v : plot.re[j]) {
                if (!std::isfinite(v))
                    throw std::runtime_error(raw_path + ": node " + bare[j] + " holds a value that is not finite");
                if (v > vmax) { vmax = v; hi = j; }
                if (v < vmin) { vmin = v; lo = j; }
            }
        std::printf("vterm_node_max_v = %.4f\nvterm_node_min_v = %.4f\nvterm_rail_max_v = %.4f\n", vmax, vmin,
                    std::fmax(vmax, vdd - vmin));
        std::printf("vterm_nodes = %zu\n# vterm: highest at %s, lowest at %s\n", sel.size(), bare[hi].c_str(),
                    bare[lo].c_str());
        return 0;
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "vterm: %s\nusage: vterm RAW NODES VDD\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "vterm: %s\n", e.what());
        return 1;
    }
}
