// Tests of vterm on raw files that ngspice writes at test time from PWL sources with known extremes:
// hi peaks at 1.25 V, lo dips to -0.04 V, mid stays between (1.1 V, 0.1 V); two instances of a block with
// internal nodes m = 2 v(a) and k = v(b) / 2 (x1 on mid and lo: 2.2 V and -0.02 V; x2 on hi and lo: 2.5 V).
// The extremes sit on PWL corners, which are time points, so they come back exactly. The same three
// nodes are written in both orders (highest first and lowest last, then the reverse), binary and ascii;
// then patterns, and damaged, missing or wrong inputs and bad arguments, which fail.
#include <string>
#include <utility>
#include <vector>

#include "check.hpp"

namespace {

const char* deck = R"(* vterm test: known extremes
.subckt blk a b
e1 m 0 a 0 2
r1 m 0 1k
r2 k b 1k
r3 k 0 1k
.ends
vhi hi 0 pwl(0 0.6 1n 1.25 2n 0.6 3n 0.6)
vmid mid 0 pwl(0 0.6 1n 1.1 2n 0.1 3n 0.6)
vlo lo 0 pwl(0 0.6 1n 0.6 2n -0.04 3n 0.6)
x1 mid lo blk
x2 hi lo blk
.control
tran 10p 3n
write all.raw
write up.raw v(hi) v(mid) v(lo)
write down.raw v(lo) v(mid) v(hi)
set filetype=ascii
write up_asc.raw v(hi) v(mid) v(lo)
set filetype=binary
ac dec 2 1e6 1e9
write ac.raw
.endc
.end
)";

std::string q(const std::string& path) { return "'" + path + "'"; }

std::string shown(const check::Run& r) {
    return "exit " + std::to_string(r.status) + ": " + check::oneline(r.out.empty() ? r.err : r.out);
}

// The four figures (to the printed 0.1 mV) and the comment naming the extreme nodes.
bool expect(const check::Run& r, double vmax, double vmin, double rail, size_t nodes, const std::string& hi,
            const std::string& lo) {
    using check::field;
    using check::near;
    return r.status == 0 && near(field(r.out, "vterm_node_max_v"), vmax, 5e-5) &&
           near(field(r.out, "vterm_node_min_v"), vmin, 5e-5) && near(field(r.out, "vterm_rail_max_v"), rail, 5e-5) &&
           field(r.out, "vterm_nodes") == nodes &&
           r.out.find("# vterm: highest at " + hi + ", lowest at " + lo + "\n") != std::string::npos;
}

// A run that must fail with `status` and print no figure.
bool fails(const check::Run& r, int status) { return r.status == status && r.out.empty() && !r.err.empty(); }

}  // namespace

int main() {
    check::TempDir dir("vterm");
    try {
        check::ngspice(dir, "d.sp", deck);
    } catch (const std::exception& e) {
        check::report(false, "ngspice writes the test raw files", e.what());
        return check::finish();
    }
    auto nodes = [&](const std::string& name, const std::string& words) {
        check::spit(dir / name, words + "\n");
        return q(dir / name);
    };
    const std::string three = nodes("three.txt", "hi mid lo");

    // rail = max(highest, vdd - lowest): at vdd 1.2 V the highest (1.25) is larger, at 1.26 V vdd - lowest (1.30).
    for (const char* raw : {"up", "down"})
        for (const char* vdd : {"1.2", "1.26"}) {
            const bool up = std::string(raw) == "up", low_vdd = std::string(vdd) == "1.2";
            check::test(std::string(up ? "highest first, lowest last" : "lowest first, highest last") + ", vdd " +
                            vdd + ": 1.25 V at hi, -0.04 V at lo, rail " + (low_vdd ? "1.25" : "1.30") + " V",
                        [&](std::string& d) {
                            check::Run r = check::run_tool(dir, "vterm", q(dir / (std::string(raw) + ".raw")) +
                                                                             " " + three + " " + vdd);
                            d = shown(r);
                            return expect(r, 1.25, -0.04, low_vdd ? 1.25 : 1.30, 3, "hi", "lo");
                        });
        }
    check::test("ascii raw file: the same figures as the binary one", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "vterm", q(dir / "up_asc.raw") + " " + three + " 1.26");
        d = shown(r);
        return expect(r, 1.25, -0.04, 1.30, 3, "hi", "lo");
    });
    check::test("the node list's order does not matter (lo hi mid)", [&](std::string& d) {
        const std::string list = nodes("order.txt", "lo hi mid");
        check::Run r = check::run_tool(dir, "vterm", q(dir / "up.raw") + " " + list + " 1.2");
        d = shown(r);
        return expect(r, 1.25, -0.04, 1.25, 3, "hi", "lo");
    });
    check::test("one node (mid): its own extremes, 1.1 V and 0.1 V", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "vterm", q(dir / "down.raw") + " " + nodes("mid.txt", "mid") + " 1.2");
        d = shown(r);
        return expect(r, 1.1, 0.1, 1.1, 1, "mid", "mid");
    });
    check::test("pattern x1.* on every vector: x1.m and x1.k only (2.2 V, -0.02 V), vdd 2.5: rail 2.52 V",
                [&](std::string& d) {
                    const std::string list = nodes("x1.txt", "x1.*");
                    check::Run r = check::run_tool(dir, "vterm", q(dir / "all.raw") + " " + list + " 2.5");
                    d = shown(r);
                    return expect(r, 2.2, -0.02, 2.52, 2, "x1.m", "x1.k");
                });
    check::test("pattern in upper case (X1.*) is also tried in lower case", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "vterm", q(dir / "all.raw") + " " + nodes("X1.txt", "X1.*") + " 2.5");
        d = shown(r);
        return expect(r, 2.2, -0.02, 2.52, 2, "x1.m", "x1.k");
    });
    check::test("patterns x?.[mk] and x2.?: the four block nodes, highest x2.m (2.5 V)", [&](std::string& d) {
        const std::string list = nodes("x.txt", "x?.[mk] x2.?");
        check::Run r = check::run_tool(dir, "vterm", q(dir / "all.raw") + " " + list + " 1.2");
        d = shown(r);
        return expect(r, 2.5, -0.02, 2.5, 4, "x2.m", "x1.k");
    });
    check::test("pattern [!x]*: the nodes not in a block and the five currents, not time", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "vterm", q(dir / "all.raw") + " " + nodes("notx.txt", "[!x]*") + " 1.2");
        d = shown(r);
        // hi, lo, mid, i(vhi), i(vlo), i(vmid), i(e.x1.e1), i(e.x2.e1); the currents are a few mA at most
        return expect(r, 1.25, -0.04, 1.25, 8, "hi", "lo");
    });

    // Damaged, missing or wrong inputs: exit 1, no figure.
    const std::string up = check::slurp(dir / "up.raw");
    check::spit(dir / "cut.raw", up.substr(0, up.size() - 100));
    std::string garbled = up;
    garbled.replace(garbled.find("No. Points:"), 11, "No. Pointz:");
    check::spit(dir / "garbled.raw", garbled);
    check::spit(dir / "two.raw", up + check::slurp(dir / "down.raw"));
    check::spit(dir / "nan.raw", "Title: vterm test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
                                 "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                                 "Values:\n 0\t0\n\t0.5\n 1\t1e-9\n\tnan\n");
    check::spit(dir / "text.raw", "hi mid lo\n");
    const std::vector<std::pair<std::string, std::string>> bad_raw{
        {"none.raw", "a missing raw file"},          {"cut.raw", "a truncated raw file"},
        {"garbled.raw", "a garbled header field"},   {"two.raw", "two plots in one file"},
        {"ac.raw", "a complex (ac) plot"},           {"nan.raw", "a checked node that is not finite"},
        {"text.raw", "a file that is not a raw file"}};
    for (const auto& raw : bad_raw)
        check::test(raw.second + ": exit 1, no figure", [&](std::string& d) {
            check::Run r = check::run_tool(dir, "vterm", q(dir / raw.first) + " " + nodes("a.txt", "hi a") + " 1.2");
            d = shown(r);
            return fails(r, 1);
        });
    const std::vector<std::pair<std::string, std::string>> bad_nodes{
        {q(dir / "missing.txt"), "a missing node list"},
        {nodes("empty.txt", ""), "an empty node list"},
        {nodes("zz.txt", "zz x3.*"), "no node matches"},
        {nodes("time.txt", "time"), "only the scale (time) named"}};
    for (const auto& list : bad_nodes)
        check::test(list.second + ": exit 1, no figure", [&](std::string& d) {
            check::Run r = check::run_tool(dir, "vterm", q(dir / "up.raw") + " " + list.first + " 1.2");
            d = shown(r);
            return fails(r, 1);
        });
    const std::vector<std::pair<std::string, std::string>> usage{
        {q(dir / "up.raw") + " " + three, "no VDD"},
        {q(dir / "up.raw") + " " + three + " 1.2 1.2", "four words"},
        {q(dir / "up.raw") + " " + three + " 1.2V", "a VDD of 1.2V (not a plain number)"},
        {q(dir / "up.raw") + " " + three + " 1.2 --vdd 1.2", "an option"}};
    for (const auto& args : usage)
        check::test("usage error, " + args.second + ": exit 2, no figure", [&](std::string& d) {
            check::Run r = check::run_tool(dir, "vterm", args.first);
            d = shown(r);
            return fails(r, 2);
        });
    return check::finish();
}
