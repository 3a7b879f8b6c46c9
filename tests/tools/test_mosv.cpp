// Tests of mosv on a raw file that ngspice writes at test time from PWL sources with known corners, and on
// listings in the form of ngspice 45's `listing e` (typed here: device lines "N : n.PATH.nsg13_lv_Xmos D G S B
// PATH:sg13g2_lv_Xmos_psp w=... ", with .model lines and an sg13_hv device among them). The devices:
//   x1.xmn  nmos, d = dn (1.2 V), g = gn (0 -> 1.2 V at 1 ns -> 2.0 V at 2 ns -> 1.2 V at 3 ns), s = b = 0:
//           |Vgs| = |Vgb| = 2.0 V at 2 ns, above 1.6 V from 1.5 to 2.5 ns (1000 ps; two pairs at once count once)
//   x1.xmp  pmos, d = dp (1.2, 1.45 V at 1 ns, 1.2, -0.3 V at 3 ns, 1.2), g = 0, s = b = vdd (1.2 V):
//           |Vds| = |Vdb| = 1.5 V (below 1.6), |Vgd| 1.45 V, forward drain junction 0.25 V at 1 ns
//   x1.xmd  nmos, d = dd (1.2 V at 2.8 ns, 2.2 V at 3 ns, 1.2 V at 3.2 ns, -0.1 V at 3.6 ns), g = s = b = 0:
//           |Vds| = |Vgd| = |Vdb| = 2.2 V, above 1.6 V from 2.88 to 3.12 ns (240 ps), above 2.1 V 40 ps;
//           forward 0.1 V
//   x2.xmn  nmos, d = big (3.0 V): left out by the pattern x1.*
//   x1.xmh  an sg13_hv nmos on big: never judged
// The largest magnitude (2.2 V, x1.xmd) and the most time above (1000 ps, x1.xmn) are at different devices,
// and the listing is read in both orders; a sign swapped between nmos and pmos junctions would give 1.5 V
// forward at x1.xmp. Then damaged, missing or wrong inputs and bad arguments, which fail.
#include <string>
#include <utility>
#include <vector>

#include "check.hpp"

namespace {

const char* deck = R"(* mosv test: known terminal voltages
vvdd vdd 0 1.2
vdn dn 0 1.2
vgn gn 0 pwl(0 0 1n 1.2 2n 2.0 3n 1.2 4n 1.2)
vdp dp 0 pwl(0 1.2 1n 1.45 2n 1.2 3n -0.3 4n 1.2)
vdd_ dd 0 pwl(0 1.2 2.8n 1.2 3n 2.2 3.2n 1.2 3.6n -0.1 4n 1.2)
vbig big 0 3.0
.control
tran 10p 4n
write t.raw
set filetype=ascii
write t_asc.raw
set filetype=binary
ac dec 2 1e6 1e9
write ac.raw
.endc
.end
)";

const char* line_a = "   213 : n.x1.xmn.nsg13_lv_nmos dn gn 0 0 x1.xmn:sg13g2_lv_nmos_psp w=    4.0e-07     l=    1.3e-07\n";
const char* line_b = "   340 : n.x1.xmp.nsg13_lv_pmos dp 0 vdd vdd x1.xmp:sg13g2_lv_pmos_psp w=    8.0e-07     l=    1.3e-07\n";
const char* line_d = "   213 : n.x1.xmd.nsg13_lv_nmos dd 0 0 0 x1.xmd:sg13g2_lv_nmos_psp_rf w=    4.0e-07     l=    1.3e-07\n";
const char* line_c = "   213 : n.x2.xmn.nsg13_lv_nmos big 0 0 0 x2.xmn:sg13g2_lv_nmos_psp w=    4.0e-07     l=    1.3e-07\n";
const char* line_h = "   120 : n.x1.xmh.nsg13_hv_nmos big 0 0 0 x1.xmh:sg13g2_hv_nmos_psp w=    1.0e-06     l=    4.5e-07\n";
const char* head = "\t* mosv test listing\n\n   582 : vvdd vdd 0    1.2\n"
                   "   182 : .model x1.xmn:sg13g2_lv_nmos_psp psp103va type=+1 level=103.60 tr=27.0\n";

std::string q(const std::string& path) { return "'" + path + "'"; }

std::string shown(const check::Run& r) {
    return "exit " + std::to_string(r.status) + ": " + check::oneline(r.out.empty() ? r.err : r.out);
}

struct Want {
    size_t devices;
    double max, vgs, vgd, vgb, vds, vdb, vsb, fwd;
    size_t over_devices;
    double over_ps;
    std::string max_at, over_at;
};

bool expect(const check::Run& r, const Want& w) {
    using check::field;
    using check::near;
    const double e = 5e-5;
    return r.status == 0 && field(r.out, "mosv_devices") == w.devices && near(field(r.out, "mosv_max_v"), w.max, e) &&
           near(field(r.out, "mosv_vgs_max_v"), w.vgs, e) && near(field(r.out, "mosv_vgd_max_v"), w.vgd, e) &&
           near(field(r.out, "mosv_vgb_max_v"), w.vgb, e) && near(field(r.out, "mosv_vds_max_v"), w.vds, e) &&
           near(field(r.out, "mosv_vdb_max_v"), w.vdb, e) && near(field(r.out, "mosv_vsb_max_v"), w.vsb, e) &&
           near(field(r.out, "mosv_junction_forward_max_v"), w.fwd, e) &&
           field(r.out, "mosv_devices_over") == w.over_devices && near(field(r.out, "mosv_over_ps"), w.over_ps, 0.01) &&
           near(field(r.out, "mosv_run_ps"), 4000, 0.1) &&
           r.out.find(" at " + w.max_at + " (") != std::string::npos &&
           (w.over_at.empty() ? r.out.find("most time above") == std::string::npos
                              : r.out.find("most time above the rating: " + w.over_at + "\n") != std::string::npos);
}

bool fails(const check::Run& r, int status) { return r.status == status && r.out.empty() && !r.err.empty(); }

}  // namespace

int main() {
    check::TempDir dir("mosv");
    try {
        check::ngspice(dir, "d.sp", deck);
    } catch (const std::exception& e) {
        check::report(false, "ngspice writes the test raw file", e.what());
        return check::finish();
    }
    auto file = [&](const std::string& name, const std::string& text) {
        check::spit(dir / name, text);
        return q(dir / name);
    };
    const std::string fwd = file("fwd.lst", std::string(head) + line_a + line_b + line_h + line_d + line_c);
    const std::string rev = file("rev.lst", std::string(head) + line_c + line_d + line_h + line_b + line_a);
    const std::string x1 = file("x1.txt", "x1.*\n");
    const std::string raw = q(dir / "t.raw");
    const Want at16{3, 2.2, 2.0, 2.2, 2.0, 2.2, 2.2, 0.0, 0.25, 2, 1000, "x1.xmd", "x1.xmn"};

    for (const auto& order : {std::make_pair(fwd, "listing in order a b d"), std::make_pair(rev, "listing reversed (d b a)")})
        check::test(std::string(order.second) + ", x1.*, --max 1.6: 2.2 V at x1.xmd, 1000 ps above at x1.xmn, 2 over",
                    [&](std::string& d) {
                        check::Run r = check::run_tool(dir, "mosv", raw + " " + order.first + " " + x1 + " --max 1.6");
                        d = shown(r);
                        return expect(r, at16);
                    });
    check::test("ascii raw file: the same figures", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "mosv", q(dir / "t_asc.raw") + " " + fwd + " " + x1 + " --max 1.6");
        d = shown(r);
        return expect(r, at16);
    });
    check::test("--max 2.1: only x1.xmd above, 40 ps", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "mosv", raw + " " + rev + " " + x1 + " --max 2.1");
        d = shown(r);
        Want w = at16;
        w.over_devices = 1;
        w.over_ps = 40;
        w.over_at = "x1.xmd";
        return expect(r, w) && check::near(check::field(r.out, "mosv_limit_v"), 2.1, 1e-9);
    });
    check::test("--max 2.5: no device above, 0 ps, no device named as above", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "mosv", raw + " " + fwd + " " + x1 + " --max 2.5");
        d = shown(r);
        Want w = at16;
        w.over_devices = 0;
        w.over_ps = 0;
        w.over_at = "";
        return expect(r, w);
    });
    check::test("pattern *: x2.xmn too (3.0 V), the sg13_hv device still not judged (4 devices)", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "mosv", raw + " " + fwd + " " + file("all.txt", "*") + " --max 1.6");
        d = shown(r);
        Want w{4, 3.0, 2.0, 3.0, 2.0, 3.0, 3.0, 0.0, 0.25, 3, 4000, "x2.xmn", "x2.xmn"};
        return expect(r, w);
    });
    check::test("pattern X1.XMP (upper case): the pmos alone, 1.5 V, forward 0.25 V, none above", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "mosv", raw + " " + fwd + " " + file("p.txt", "X1.XMP") + " --max 1.6");
        d = shown(r);
        Want w{1, 1.5, 1.2, 1.45, 1.2, 1.5, 1.5, 0.0, 0.25, 0, 0, "x1.xmp", ""};
        return expect(r, w);
    });

    // Damaged, missing or wrong inputs: exit 1, no figure.
    const std::string t = check::slurp(dir / "t.raw");
    check::spit(dir / "cut.raw", t.substr(0, t.size() - 100));
    const std::vector<std::pair<std::string, std::string>> bad{
        {q(dir / "none.raw") + " " + fwd + " " + x1, "a missing raw file"},
        {q(dir / "cut.raw") + " " + fwd + " " + x1, "a truncated raw file"},
        {q(dir / "ac.raw") + " " + fwd + " " + x1, "a complex (ac) plot"},
        {raw + " " + q(dir / "none.lst") + " " + x1, "a missing listing"},
        {raw + " " + file("hv.lst", std::string(head) + line_h) + " " + x1, "a listing with no sg13_lv device"},
        {raw + " " + file("empty.lst", "") + " " + x1, "an empty listing"},
        {raw + " " + fwd + " " + q(dir / "none.txt"), "a missing device list"},
        {raw + " " + fwd + " " + file("empty.txt", "\n"), "an empty device list"},
        {raw + " " + fwd + " " + file("zz.txt", "zz.*"), "a device list that matches no device"},
        {raw + " " + file("lost.lst", std::string(head) + line_a + "   213 : n.x1.xmq.nsg13_lv_nmos nowhere 0 0 0 "
                                                        "x1.xmq:sg13g2_lv_nmos_psp w=1e-6\n") + " " + x1,
         "a device whose node is not in the raw file"}};
    for (const auto& c : bad)
        check::test(c.second + ": exit 1, no figure", [&](std::string& d) {
            check::Run r = check::run_tool(dir, "mosv", c.first + " --max 1.6");
            d = shown(r);
            return fails(r, 1);
        });
    const std::vector<std::pair<std::string, std::string>> usage{
        {raw + " " + fwd + " " + x1, "no --max"},
        {raw + " " + fwd + " " + x1 + " --max 0", "--max 0"},
        {raw + " " + fwd + " " + x1 + " --max 1.6V", "--max 1.6V (not a plain number)"},
        {raw + " " + fwd + " --max 1.6", "no device list"},
        {raw + " " + fwd + " " + x1 + " " + x1 + " --max 1.6", "four words"}};
    for (const auto& c : usage)
        check::test("usage error, " + c.second + ": exit 2, no figure", [&](std::string& d) {
            check::Run r = check::run_tool(dir, "mosv", c.first);
            d = shown(r);
            return fails(r, 2);
        });
    return check::finish();
}
