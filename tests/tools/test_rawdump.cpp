// Tests of rawdump: a transient written by ngspice comes back as columns with known values; the window
// keeps only its points; a missing vector and a truncated file fail and print nothing.
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"

int main() {
    check::TempDir dir("rawdump");
    try {
        // v(a) ramps 0 -> 1 V over 1 ns; v(b) = v(a) / 4 exactly (divider 3k over 1k).
        check::ngspice(dir, "d.sp",
                       "* rawdump test\nva a 0 pwl(0 0 1n 1)\nr1 a b 3k\nr2 b 0 1k\n.control\n"
                       "tran 10p 1n\nwrite d.raw v(a) v(b)\n.endc\n.end\n");
    } catch (const std::exception& e) {
        check::report(false, "ngspice writes the test raw", e.what());
        return check::finish();
    }
    const std::string raw = "'" + (dir / "d.raw") + "'";
    check::test("columns: time, v(a), v(b) with v(b) = v(a) / 4 and v(a) = t / 1 ns", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "rawdump", raw + " a 'v(b)'");
        std::istringstream in(r.out);
        size_t n = 0, bad = 0;
        for (double t, a, b; in >> t >> a >> b; ++n)
            if (!check::near(a, t / 1e-9, 1e-6) || !check::near(b, a / 4, 1e-9)) ++bad;
        d = std::to_string(n) + " points, " + std::to_string(bad) + " wrong, exit " + std::to_string(r.status);
        return r.status == 0 && n > 50 && bad == 0;
    });
    check::test("window --from 0.5n --to 0.6n keeps only those points", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "rawdump", raw + " a --from 0.5e-9 --to 0.6e-9");
        std::istringstream in(r.out);
        size_t n = 0, outside = 0;
        for (double t, a; in >> t >> a; ++n)
            if (t < 0.5e-9 || t > 0.6e-9) ++outside;
        d = std::to_string(n) + " points, " + std::to_string(outside) + " outside";
        return r.status == 0 && n >= 5 && outside == 0;
    });
    check::test("missing vector fails, prints nothing", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "rawdump", raw + " a zz");
        d = "exit " + std::to_string(r.status) + ", " + check::oneline(r.err);
        return r.status == 1 && r.out.empty();
    });
    check::test("truncated raw fails, prints nothing", [&](std::string& d) {
        std::string text = check::slurp(dir / "d.raw");
        check::spit(dir / "cut.raw", text.substr(0, text.size() - 100));
        check::Run r = check::run_tool(dir, "rawdump", "'" + (dir / "cut.raw") + "' a");
        d = "exit " + std::to_string(r.status) + ", " + check::oneline(r.err);
        return r.status == 1 && r.out.empty();
    });
    return check::finish();
}
