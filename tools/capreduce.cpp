// capreduce: an extracted netlist's small coupling capacitors moved to ground.
//   capreduce IN OUT --below FF [--ground NET] [--drop-shorted NET]
// IN: a SPICE netlist as Magic writes it through `signoff extract` (flat subcircuits; a capacitor is one line
// "Cname a b value", the value a number in strtod's forms with at most one scale letter after it: a f p n u m).
// Every capacitor between two nets of which neither is the ground net (default vss) and whose value is below
// FF femtofarads (less by more than 1 part in 10^9, so that a value written equal to FF stays) is taken out, and its whole value is added to the capacitance to ground of each of its two
// nets: the coupling grounded at both ends, so that each net keeps the load it sees while the other holds
// still, and the total grows by the couplings moved. Before each subcircuit's .ends come those nets'
// capacitors to ground, one a net, "Cgnd<k> NET GROUND VALUE", in the order in which the nets were first
// met. Every other line is copied unchanged.
// With --drop-shorted NET, a subcircuit instance (a line "Xname n1 .. nk model param=value ...") whose every
// node is NET is left out: a layout's dummy device with each terminal on one rail (the drawn rotator's
// ring of dummy units, npn13G2 and rppd with every terminal on vss), which carries no current and whose
// junctions have no voltage across them, so that it adds nothing to the circuit but device evaluations; the
// nodes are the fields between the name and the last field before the first param=value (the model).
// signoff's LVS drops such dummies as well.
// Prints: capreduce_caps_in (capacitors read), capreduce_couplings_moved, capreduce_caps_out (capacitors
// written), capreduce_in_ff and capreduce_out_ff (their sums, fF), and with --drop-shorted
// capreduce_shorted_dropped (instances left out).
// Exits 1, printing no figure and writing no OUT, when IN can't be read, holds no .subckt or an unclosed one,
// or a capacitor line that has fewer than four fields, a value that is not a number or is negative, is
// continued on a '+' line, or stands outside a subcircuit; with --drop-shorted, an instance line with fewer
// than two nodes before its model or one continued on a '+' line; or when OUT can't be written. Exits 2 on a usage
// error.
#include <cctype>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cli.hpp"

namespace {

struct Bad : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A capacitor's value in farads: a strtod number with at most one scale letter (a f p n u m) after it.
double farads(const std::string& s, size_t line) {
    const std::string scales = "afpnum";
    const double factor[] = {1e-18, 1e-15, 1e-12, 1e-9, 1e-6, 1e-3};
    std::string num = s;
    double k = 1;
    if (!s.empty()) {
        size_t at = scales.find(static_cast<char>(std::tolower(static_cast<unsigned char>(s.back()))));
        if (at != std::string::npos) {
            k = factor[at];
            num = s.substr(0, s.size() - 1);
        }
    }
    double v;
    if (!cli::parse_number(num, v) || !std::isfinite(v))
        throw Bad("line " + std::to_string(line) + ": capacitor value '" + s + "' is not a number");
    if (v < 0) throw Bad("line " + std::to_string(line) + ": capacitor value '" + s + "' is negative");
    return v * k;
}

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string value_text(double f) {
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.6e", f);
    return buf;
}

}  // namespace

int main(int argc, char** argv) {
    double below_ff;
    std::string in_path, out_path, ground, drop_net;
    try {
        cli::Args args(argc, argv, {"below", "ground", "drop-shorted"});
        if (args.positional.size() != 2) throw cli::Usage("IN and OUT needed");
        in_path = args.positional[0];
        out_path = args.positional[1];
        below_ff = args.number("below");
        if (!(below_ff > 0)) throw cli::Usage("--below must be a positive number of fF");
        ground = args.text("ground", "vss");
        drop_net = args.text("drop-shorted", "");
        if (args.has("drop-shorted") && drop_net.empty()) throw cli::Usage("--drop-shorted needs a net");
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "capreduce: %s\nusage: capreduce IN OUT --below FF [--ground NET] [--drop-shorted NET]\n", e.what());
        return 2;
    }
    try {
        std::ifstream in(in_path);
        if (!in) throw Bad("cannot read " + in_path);
        std::vector<std::string> out;
        size_t caps_in = 0, moved = 0, caps_out = 0, subckts = 0, dropped = 0;
        double in_f = 0, out_f = 0;
        bool inside = false, after_cap = false, after_inst = false;
        std::vector<std::string> order;        // nets given capacitance to ground, in order of first meeting
        std::map<std::string, double> to_ground;
        std::string line;
        for (size_t n = 1; std::getline(in, line); ++n) {
            std::istringstream words(line);
            std::vector<std::string> f;
            for (std::string w; words >> w;) f.push_back(w);
            const std::string head = f.empty() ? "" : lower(f[0]);
            if (head.rfind("+", 0) == 0 && after_cap)
                throw Bad("line " + std::to_string(n) + ": a capacitor continued on a '+' line");
            if (head.rfind("+", 0) == 0 && after_inst)
                throw Bad("line " + std::to_string(n) + ": an instance continued on a '+' line (--drop-shorted)");
            after_cap = false;
            after_inst = false;
            if (head == ".subckt") {
                if (inside) throw Bad("line " + std::to_string(n) + ": .subckt inside a subcircuit");
                inside = true;
                ++subckts;
            } else if (head == ".ends") {
                if (!inside) throw Bad("line " + std::to_string(n) + ": .ends outside a subcircuit");
                for (size_t k = 0; k < order.size(); ++k) {
                    out.push_back("Cgnd" + std::to_string(k) + " " + order[k] + " " + ground + " " +
                                  value_text(to_ground[order[k]]));
                    out_f += to_ground[order[k]];
                    ++caps_out;
                }
                order.clear();
                to_ground.clear();
                inside = false;
            } else if (!head.empty() && head[0] == 'x' && !drop_net.empty()) {
                // nodes: the fields after the name up to the model, the last field before the first param=value
                size_t end = 1;
                while (end < f.size() && f[end].find('=') == std::string::npos) ++end;
                if (end < 4) throw Bad("line " + std::to_string(n) + ": an instance needs NAME N1 N2 MODEL");
                after_inst = true;
                bool shorted = true;
                for (size_t k = 1; k + 1 < end; ++k) shorted = shorted && f[k] == drop_net;
                if (shorted) {
                    ++dropped;
                    continue;
                }
            } else if (!head.empty() && head[0] == 'c') {
                if (!inside) throw Bad("line " + std::to_string(n) + ": a capacitor outside a subcircuit");
                if (f.size() < 4) throw Bad("line " + std::to_string(n) + ": a capacitor needs NAME A B VALUE");
                after_cap = true;
                const double c = farads(f[3], n);
                ++caps_in;
                in_f += c;
                const bool coupling = f[1] != ground && f[2] != ground && f[1] != f[2];
                if (coupling && c < below_ff * 1e-15 * (1 - 1e-9)) {   // "below": less, to 1 part in 10^9
                    for (const std::string& net : {f[1], f[2]}) {
                        if (!to_ground.count(net)) order.push_back(net);
                        to_ground[net] += c;
                    }
                    ++moved;
                    continue;
                }
                out_f += c;
                ++caps_out;
            }
            out.push_back(line);
        }
        if (inside) throw Bad(in_path + ": a .subckt without its .ends");
        if (!subckts) throw Bad(in_path + ": no .subckt");
        std::ofstream o(out_path);
        for (const std::string& l : out) o << l << "\n";
        o.close();
        if (!o) throw Bad("cannot write " + out_path);
        std::printf("capreduce_caps_in = %zu\ncapreduce_couplings_moved = %zu\ncapreduce_caps_out = %zu\n", caps_in,
                    moved, caps_out);
        std::printf("capreduce_in_ff = %.4f\ncapreduce_out_ff = %.4f\n", in_f * 1e15, out_f * 1e15);
        if (!drop_net.empty()) std::printf("capreduce_shorted_dropped = %zu\n", dropped);
        return 0;
    } catch (const std::exception& e) {
        std::remove(out_path.c_str());
        std::fprintf(stderr, "capreduce: %s\n", e.what());
        return 1;
    }
}
