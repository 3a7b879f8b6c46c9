// mosv: the unit decks' terminal-voltage check of each 1.2 V (sg13_lv) device against the kit's rating
// (benches/unit/run.sh calls it).
//   mosv RAW LISTING DEVICES --max VOLTS
// RAW: an ngspice raw file holding one real plot, the deck's transient (`write vterm.raw`; binary or ascii).
// LISTING: ngspice's expanded netlist of the same run (`listing e > vterm.listing`), from which each device
//   of the kit's sg13_lv models is taken with its four nodes: a line "  N : n.PATH.nsg13_lv_Xmos D G S B
//   PATH:sg13g2_lv_Xmos_psp ..." (the kit's sg13_lv_nmos / sg13_lv_pmos subcircuits hold one such PSP
//   device; the _rf models too). Its instance is PATH (e.g. x1.xmn), its type n or p from the model.
//   Devices of other models (the 3.3 V sg13_hv ones, resistors, HBTs) are not judged.
// DEVICES: a file whose words are glob patterns of the instances to judge (`x1.*`: every sg13_lv device
//   inside x1; `*`, `?`, `[...]`, `[!...]` as in vterm), matched against PATH in lower case.
// --max: the rating in volts, applied to each of the six terminal pairs that the kit's model cards bound
//   (VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX, VSB_MAX: |Vgs|, |Vgd|, |Vgb|, |Vds|, |Vdb|, |Vsb|).
// At every time point of the run, for every judged device, the six differences of its node voltages (ground,
// node 0, is 0 V) are taken; prints
//   mosv_limit_v                 the rating given
//   mosv_devices                 how many devices were judged
//   mosv_max_v                   the largest of the six magnitudes over every device and time point
//   mosv_vgs_max_v ... mosv_vsb_max_v   the largest of each magnitude
//   mosv_junction_forward_max_v  the largest forward bias of a drain or source junction (n: Vb - Vd, Vb - Vs;
//                                p: Vd - Vb, Vs - Vb; 0 when never forward); the rating bounds reverse bias
//   mosv_devices_over            how many devices exceed the rating on any pair at any time
//   mosv_over_ps                 the most time that one device spends with a pair above the rating, summed
//                                over the run (a crossing inside a time step is placed by linear
//                                interpolation; where two pairs are above in one step the longer counts)
//   mosv_run_ps                  the length of the run
// and, as comments, the device, pair and time of the largest magnitude and the device with the most time
// above (the first in the listing's order on a tie).
// Exits 1, printing no figure, when the raw file can't be read or parsed, holds more than one plot or a
// complex one; when the listing can't be read or holds no sg13_lv device; when DEVICES can't be read, is
// empty, or matches no device; when a judged device's node is not in the raw file, or a value is not
// finite. Exits 2 on a usage error.
#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cli.hpp"
#include "glob.hpp"
#include "rawfile.hpp"

namespace {

using globmatch::glob;  // whole-name glob, as vterm has it (glob.hpp)

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

struct Device {
    std::string name;             // instance path, e.g. x1.xmn
    bool pmos = false;
    std::array<std::string, 4> node;  // d g s b
};

// The sg13_lv devices of an expanded listing, in its order.
std::vector<Device> read_listing(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("listing " + path + ": cannot open");
    std::vector<Device> out;
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string num, colon, inst;
        if (!(words >> num >> colon >> inst) || colon != ":" ||
            !std::all_of(num.begin(), num.end(), [](unsigned char c) { return std::isdigit(c); }))
            continue;
        inst = lower(inst);
        if (inst.size() < 3 || inst[0] != 'n' || inst[1] != '.') continue;
        Device d;
        std::string model;
        if (!(words >> d.node[0] >> d.node[1] >> d.node[2] >> d.node[3] >> model)) continue;
        model = lower(model);
        const size_t colon_at = model.rfind(':');
        const std::string card = colon_at == std::string::npos ? model : model.substr(colon_at + 1);
        if (card.rfind("sg13g2_lv_nmos", 0) == 0) d.pmos = false;
        else if (card.rfind("sg13g2_lv_pmos", 0) == 0) d.pmos = true;
        else continue;
        const size_t last = inst.rfind('.');
        d.name = last > 1 ? inst.substr(2, last - 2) : inst.substr(2);
        for (auto& n : d.node) n = lower(n);
        out.push_back(d);
    }
    if (in.bad()) throw std::runtime_error("listing " + path + ": cannot read");
    if (out.empty()) throw std::runtime_error("listing " + path + ": no sg13_lv device (is it `listing e` output?)");
    return out;
}

const char* const kPair[6] = {"vgs", "vgd", "vgb", "vds", "vdb", "vsb"};

// The part of a step from a to b (both magnitudes) that lies above lim, by linear interpolation.
double above(double a, double b, double lim) {
    if (a > lim && b > lim) return 1.0;
    if (a <= lim && b <= lim) return 0.0;
    const double f = (std::fmax(a, b) - lim) / std::fabs(b - a);
    return std::fmin(1.0, std::fmax(0.0, f));
}

}  // namespace

int main(int argc, char** argv) {
    try {
        cli::Args args(argc, argv, {"max"});
        if (args.positional.size() != 3) throw cli::Usage("RAW, LISTING and DEVICES needed");
        const double lim = args.number("max");
        if (!std::isfinite(lim) || lim <= 0) throw cli::Usage("--max must be a positive number of volts");
        const std::string& raw_path = args.positional[0];
        const std::string& list_path = args.positional[1];
        const std::string& dev_path = args.positional[2];

        const std::vector<raw::Plot> plots = raw::read(raw_path);
        if (plots.size() != 1)
            throw std::runtime_error("raw file " + raw_path + ": " + std::to_string(plots.size()) +
                                     " plots, one expected");
        const raw::Plot& plot = plots[0];
        if (plot.complex) throw std::runtime_error("raw file " + raw_path + ": complex data");
        const std::vector<double>& t = plot.re[0];

        std::vector<std::string> pats;
        std::ifstream pin(dev_path);
        if (!pin) throw std::runtime_error("device list " + dev_path + ": cannot open");
        for (std::string w; pin >> w;) pats.push_back(lower(w));
        if (pin.bad()) throw std::runtime_error("device list " + dev_path + ": cannot read");
        if (pats.empty()) throw std::runtime_error("device list " + dev_path + ": empty");

        std::vector<Device> devs;
        for (const Device& d : read_listing(list_path))
            for (const std::string& p : pats)
                if (glob(p, d.name)) {
                    devs.push_back(d);
                    break;
                }
        if (devs.empty()) throw std::runtime_error("no sg13_lv device of " + list_path + " matches " + dev_path);

        const std::vector<double> zero(plot.points, 0.0);
        auto wave = [&](const std::string& node, const Device& d) -> const std::vector<double>& {
            if (node == "0") return zero;
            int j;
            try {
                j = plot.index(node);
            } catch (const std::exception&) {
                throw std::runtime_error("device " + d.name + ": node " + node + " is not in " + raw_path);
            }
            for (double v : plot.re[j])
                if (!std::isfinite(v)) throw std::runtime_error(raw_path + ": node " + node + " holds a value that is not finite");
            return plot.re[j];
        };

        std::array<double, 6> pair_max{};
        double fwd_max = 0, vmax = -1, vmax_t = 0, over_most = 0;
        size_t over_devices = 0, vmax_dev = 0, vmax_pair = 0, over_dev = 0;
        for (size_t k = 0; k < devs.size(); ++k) {
            const Device& d = devs[k];
            const std::vector<double>& vd = wave(d.node[0], d);
            const std::vector<double>& vg = wave(d.node[1], d);
            const std::vector<double>& vs = wave(d.node[2], d);
            const std::vector<double>& vb = wave(d.node[3], d);
            auto mags = [&](size_t i) {
                return std::array<double, 6>{std::fabs(vg[i] - vs[i]), std::fabs(vg[i] - vd[i]), std::fabs(vg[i] - vb[i]),
                                             std::fabs(vd[i] - vs[i]), std::fabs(vd[i] - vb[i]), std::fabs(vs[i] - vb[i])};
            };
            double over_t = 0;
            bool over = false;
            std::array<double, 6> prev{};
            for (size_t i = 0; i < plot.points; ++i) {
                const std::array<double, 6> m = mags(i);
                for (size_t p = 0; p < 6; ++p) {
                    pair_max[p] = std::fmax(pair_max[p], m[p]);
                    if (m[p] > vmax) { vmax = m[p]; vmax_dev = k; vmax_pair = p; vmax_t = t[i]; }
                    if (m[p] > lim) over = true;
                }
                const double fwd = d.pmos ? std::fmax(vd[i] - vb[i], vs[i] - vb[i]) : std::fmax(vb[i] - vd[i], vb[i] - vs[i]);
                fwd_max = std::fmax(fwd_max, fwd);
                if (i > 0) {
                    double part = 0;
                    for (size_t p = 0; p < 6; ++p) part = std::fmax(part, above(prev[p], m[p], lim));
                    over_t += part * (t[i] - t[i - 1]);
                }
                prev = m;
            }
            if (over) ++over_devices;
            if (over_t > over_most) { over_most = over_t; over_dev = k; }
        }
        std::printf("mosv_limit_v = %.4f\nmosv_devices = %zu\nmosv_max_v = %.4f\n", lim, devs.size(), vmax);
        for (size_t p = 0; p < 6; ++p) std::printf("mosv_%s_max_v = %.4f\n", kPair[p], pair_max[p]);
        std::printf("mosv_junction_forward_max_v = %.4f\nmosv_devices_over = %zu\nmosv_over_ps = %.3f\nmosv_run_ps = %.1f\n",
                    fwd_max, over_devices, over_most * 1e12, (t.back() - t.front()) * 1e12);
        std::printf("# mosv: largest |V%s| at %s (%cmos, d g s b = %s %s %s %s) at %.4g ns\n", kPair[vmax_pair] + 1,
                    devs[vmax_dev].name.c_str(), devs[vmax_dev].pmos ? 'p' : 'n', devs[vmax_dev].node[0].c_str(),
                    devs[vmax_dev].node[1].c_str(), devs[vmax_dev].node[2].c_str(), devs[vmax_dev].node[3].c_str(),
                    vmax_t * 1e9);
        if (over_devices > 0) std::printf("# mosv: most time above the rating: %s\n", devs[over_dev].name.c_str());
        return 0;
    } catch (const cli::Usage& e) {
        std::fprintf(stderr, "mosv: %s\nusage: mosv RAW LISTING DEVICES --max VOLTS\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "mosv: %s\n", e.what());
        return 1;
    }
}
