// Tests of capreduce on netlists written here with known capacitors: in subcircuit "blk", a - b 0.1 fF and
// b - a 0.05 fF (couplings under 0.2 fF, written in both node orders), a - c 0.3 fF (kept), a - vss 1 fF
// (to ground, kept), and the same 0.1 fF written as 1e-16 and as 0.1f. After --below 0.2: a gains 0.15 fF to
// ground and b 0.15 fF (each coupling in full on each side, not halved), the total grows by 0.15 fF; a
// coupling of exactly 0.2 fF stays (below means less than); --ground moves the ground net; --drop-shorted
// NET leaves out the instances whose every node is NET and no other; damaged and missing inputs and bad
// arguments fail and write nothing.
#include <string>

#include "check.hpp"

namespace {

std::string q(const std::string& path) { return "'" + path + "'"; }

std::string shown(const check::Run& r) {
    return "exit " + std::to_string(r.status) + ": " + check::oneline(r.out.empty() ? r.err : r.out);
}

bool fails(const check::Run& r, int status) { return r.status == status && r.out.empty() && !r.err.empty(); }

bool has_line(const std::string& text, const std::string& line) {
    return ("\n" + text).find("\n" + line + "\n") != std::string::npos;
}

}  // namespace

int main() {
    check::TempDir dir("capreduce");
    const std::string good =
        "* test netlist\n"
        ".subckt blk a b c vss\n"
        "X1 a b vss vss npn13G2 Nx=1\n"
        "C1 a b 1e-16\n"
        "C2 b a 0.05f\n"
        "C3 a c 3e-16\n"
        "C4 a vss 1e-15\n"
        ".ends\n";
    check::spit(dir / "good.spice", good);
    auto reduce = [&](const std::string& in, const std::string& below, const std::string& extra = "") {
        return check::run_tool(dir, "capreduce", q(dir / in) + " " + q(dir / "out.spice") + " --below " + below + extra);
    };
    check::test("four capacitors, two couplings under 0.2 fF moved, both sides in full", [&](std::string& d) {
        check::Run r = reduce("good.spice", "0.2");
        std::string out = check::slurp(dir / "out.spice");
        bool ok = r.status == 0 && check::field(r.out, "capreduce_caps_in") == 4 &&
                  check::field(r.out, "capreduce_couplings_moved") == 2 &&
                  check::field(r.out, "capreduce_caps_out") == 4 &&
                  check::near(check::field(r.out, "capreduce_in_ff"), 1.45, 1e-4) &&
                  check::near(check::field(r.out, "capreduce_out_ff"), 1.60, 1e-4) &&
                  has_line(out, "Cgnd0 a vss 1.500000e-16") && has_line(out, "Cgnd1 b vss 1.500000e-16") &&
                  has_line(out, "C3 a c 3e-16") && has_line(out, "C4 a vss 1e-15") &&
                  has_line(out, "X1 a b vss vss npn13G2 Nx=1") && !has_line(out, "C1 a b 1e-16") &&
                  out.find("Cgnd1 b vss 1.500000e-16\n.ends\n") != std::string::npos;
        d = shown(r); return ok;
    });
    check::test("a coupling of exactly the threshold stays; 0.31 fF moves the 0.3 fF one too", [&](std::string& d) {
        check::Run r = reduce("good.spice", "0.1");
        bool ok = r.status == 0 && check::field(r.out, "capreduce_couplings_moved") == 1;  // only the 0.05 fF
        check::Run s = reduce("good.spice", "0.31");
        std::string out = check::slurp(dir / "out.spice");
        ok = ok && s.status == 0 && check::field(s.out, "capreduce_couplings_moved") == 3 &&
             has_line(out, "Cgnd0 a vss 4.500000e-16") && has_line(out, "Cgnd2 c vss 3.000000e-16") &&
             check::near(check::field(s.out, "capreduce_out_ff"), 1.90, 1e-4);
        d = shown(r) + " / " + shown(s); return ok;
    });
    check::test("--ground b: a - b is a capacitor to ground and stays; a - vss becomes a coupling", [&](std::string& d) {
        check::Run r = reduce("good.spice", "2", " --ground b");
        std::string out = check::slurp(dir / "out.spice");
        bool ok = r.status == 0 && check::field(r.out, "capreduce_couplings_moved") == 2 &&
                  has_line(out, "C1 a b 1e-16") && has_line(out, "Cgnd0 a b 1.300000e-15") &&
                  has_line(out, "Cgnd1 c b 3.000000e-16") && has_line(out, "Cgnd2 vss b 1.000000e-15");
        d = shown(r); return ok;
    });
    // --drop-shorted NET: the instances whose every node is NET go (a dummy npn13G2 and a dummy rppd on vss);
    // one with a single node elsewhere stays, as does one whose nodes are all another net; a capacitor
    // between NET and NET is a capacitor, not an instance, and stays.
    const std::string dummies =
        ".subckt blk a b vss\n"
        "X1 vss vss vss vss npn13g2 nx=1\n"
        "X2 vss vss vss rppd l=7.515u w=1u b=0\n"
        "X3 a vss vss vss npn13g2 nx=1\n"
        "X4 vss vss vss a npn13g2 nx=1\n"
        "X5 b b b rppd l=1u w=1u b=0\n"
        "C1 a b 1e-16\n"
        ".ends\n";
    check::spit(dir / "dummies.spice", dummies);
    check::test("--drop-shorted vss: the two dummies on vss go, three others stay", [&](std::string& d) {
        check::Run r = reduce("dummies.spice", "0.2", " --drop-shorted vss");
        std::string out = check::slurp(dir / "out.spice");
        bool ok = r.status == 0 && check::field(r.out, "capreduce_shorted_dropped") == 2 &&
                  !has_line(out, "X1 vss vss vss vss npn13g2 nx=1") &&
                  !has_line(out, "X2 vss vss vss rppd l=7.515u w=1u b=0") &&
                  has_line(out, "X3 a vss vss vss npn13g2 nx=1") && has_line(out, "X4 vss vss vss a npn13g2 nx=1") &&
                  has_line(out, "X5 b b b rppd l=1u w=1u b=0") && check::field(r.out, "capreduce_couplings_moved") == 1;
        d = shown(r); return ok;
    });
    check::test("--drop-shorted b drops only the instance on b; without the option nothing is dropped", [&](std::string& d) {
        check::Run r = reduce("dummies.spice", "0.2", " --drop-shorted b");
        std::string out = check::slurp(dir / "out.spice");
        bool ok = r.status == 0 && check::field(r.out, "capreduce_shorted_dropped") == 1 &&
                  !has_line(out, "X5 b b b rppd l=1u w=1u b=0") && has_line(out, "X1 vss vss vss vss npn13g2 nx=1");
        check::Run s = reduce("dummies.spice", "0.2");
        std::string out2 = check::slurp(dir / "out.spice");
        ok = ok && s.status == 0 && s.out.find("capreduce_shorted_dropped") == std::string::npos &&
             has_line(out2, "X1 vss vss vss vss npn13g2 nx=1") && has_line(out2, "X2 vss vss vss rppd l=7.515u w=1u b=0");
        d = shown(r) + " / " + shown(s); return ok;
    });
    // A damaged input: exit 1, no figure, and no OUT (an old one is removed).
    auto bad = [&](const std::string& name, const std::string& text, std::string& d) {
        check::spit(dir / name, text);
        check::spit(dir / "out.spice", "old\n");
        check::Run r = reduce(name, "0.2");
        d = shown(r);
        return fails(r, 1) && !std::filesystem::exists(dir / "out.spice");
    };
    check::test("a value that is not a number fails", [&](std::string& d) {
        return bad("v.spice", ".subckt blk a b\nC1 a b 1x-16\n.ends\n", d);
    });
    check::test("a negative value fails", [&](std::string& d) {
        return bad("n.spice", ".subckt blk a b\nC1 a b -1e-16\n.ends\n", d);
    });
    check::test("a capacitor with three fields fails", [&](std::string& d) {
        return bad("t.spice", ".subckt blk a b\nC1 a b\n.ends\n", d);
    });
    check::test("a capacitor continued on a + line fails", [&](std::string& d) {
        return bad("p.spice", ".subckt blk a b\nC1 a b 1e-16\n+ m=2\n.ends\n", d);
    });
    check::test("a capacitor outside a subcircuit fails", [&](std::string& d) {
        return bad("o.spice", "C1 a b 1e-16\n", d);
    });
    check::test("a .subckt without .ends fails", [&](std::string& d) {
        return bad("u.spice", ".subckt blk a b\nC1 a b 1e-16\n", d);
    });
    check::test("--drop-shorted: an instance continued on a + line fails", [&](std::string& d) {
        check::spit(dir / "pi.spice", ".subckt blk a vss\nX1 vss vss vss vss npn13g2\n+ nx=1\n.ends\n");
        check::spit(dir / "out.spice", "old\n");
        check::Run r = reduce("pi.spice", "0.2", " --drop-shorted vss");
        d = shown(r); return fails(r, 1) && !std::filesystem::exists(dir / "out.spice");
    });
    check::test("--drop-shorted: an instance with one node before its model fails", [&](std::string& d) {
        check::spit(dir / "oi.spice", ".subckt blk a vss\nX1 vss npn13g2 nx=1\n.ends\n");
        check::spit(dir / "out.spice", "old\n");
        check::Run r = reduce("oi.spice", "0.2", " --drop-shorted vss");
        d = shown(r); return fails(r, 1) && !std::filesystem::exists(dir / "out.spice");
    });
    check::test("a missing input fails", [&](std::string& d) {
        check::Run r = reduce("none.spice", "0.2");
        d = shown(r); return fails(r, 1);
    });
    check::test("bad arguments are usage errors", [&](std::string& d) {
        check::Run a = check::run_tool(dir, "capreduce", q(dir / "good.spice") + " " + q(dir / "out.spice"));
        check::Run b = reduce("good.spice", "-1");
        check::Run c = reduce("good.spice", "0.2f");
        check::Run e = check::run_tool(dir, "capreduce", q(dir / "good.spice") + " --below 0.2");
        check::Run g = check::run_tool(dir, "capreduce", q(dir / "good.spice") + " " + q(dir / "out.spice") +
                                                             " --below 0.2 --drop-shorted");
        d = shown(a) + " / " + shown(b) + " / " + shown(c) + " / " + shown(e) + " / " + shown(g);
        return fails(a, 2) && fails(b, 2) && fails(c, 2) && fails(e, 2) && fails(g, 2);
    });
    return check::finish();
}
