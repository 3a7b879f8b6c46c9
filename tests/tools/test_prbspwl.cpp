// Tests of prbspwl: the far end's PWL, read at each bit's centre, is bits::prbs7 in the order sent; the
// ramps sit at the bit boundaries and last --ramp; bad arguments fail.
#include <sstream>
#include <vector>

#include "bits.hpp"
#include "check.hpp"

namespace {
// Linear interpolation of a PWL given as "t v" lines.
double pwl_at(const std::vector<double>& t, const std::vector<double>& v, double x) {
    if (x <= t.front()) return v.front();
    for (size_t i = 1; i < t.size(); ++i)
        if (x <= t[i]) return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1]);
    return v.back();
}
void parse(const std::string& out, std::vector<double>& t, std::vector<double>& v) {
    std::istringstream in(out);
    for (double a, b; in >> a >> b;) { t.push_back(a); v.push_back(b); }
}
}  // namespace

int main() {
    check::TempDir dir("prbspwl");
    const std::vector<int> ref = bits::prbs7(300);

    check::test("bit centres give prbs7", [&](std::string& d) {
        auto r = check::run_tool(dir, "prbspwl", "--bits 300 --ui 100e-12 --ramp 50e-12");
        std::vector<double> t, v;
        parse(r.out, t, v);
        size_t bad = 0;
        for (size_t k = 0; k < 300; ++k) {
            double x = pwl_at(t, v, (k + 0.75) * 100e-12);  // past the ramp, inside bit k
            if ((x > 0) != (ref[k] == 1) || std::fabs(std::fabs(x) - 1) > 1e-9) ++bad;
        }
        d = std::to_string(bad) + " of 300 bits wrong, exit " + std::to_string(r.status);
        return r.status == 0 && bad == 0;
    });
    check::test("ramp halfway at boundary + ramp/2", [&](std::string& d) {
        auto r = check::run_tool(dir, "prbspwl", "--bits 20 --ui 100e-12 --ramp 50e-12");
        std::vector<double> t, v;
        parse(r.out, t, v);
        // prbs7 from 0x7F: bits 0..6 are 1, bit 7 is 0: the first ramp runs from 700 ps to 750 ps.
        double mid = pwl_at(t, v, 725e-12), before = pwl_at(t, v, 699e-12), after = pwl_at(t, v, 751e-12);
        d = "v(725 ps) = " + check::fmt(mid) + ", v(699 ps) = " + check::fmt(before) + ", v(751 ps) = " + check::fmt(after);
        return check::near(mid, 0, 1e-9) && before == 1 && after == -1;
    });
    check::test("a ramp of twice the length moves the halfway point", [&](std::string& d) {
        auto r = check::run_tool(dir, "prbspwl", "--bits 20 --ui 100e-12 --ramp 25e-12");
        std::vector<double> t, v;
        parse(r.out, t, v);
        double mid = pwl_at(t, v, 725e-12);
        d = "v(725 ps) = " + check::fmt(mid);
        return mid == -1;
    });
    check::test("starts at 0 V and reaches bit 0 after one ramp", [&](std::string& d) {
        auto r = check::run_tool(dir, "prbspwl", "--bits 20 --ui 100e-12 --ramp 50e-12");
        std::vector<double> t, v;
        parse(r.out, t, v);
        double at0 = pwl_at(t, v, 0), at25 = pwl_at(t, v, 25e-12), at50 = pwl_at(t, v, 50e-12);
        d = "v(0) = " + check::fmt(at0) + ", v(25 ps) = " + check::fmt(at25) + ", v(50 ps) = " + check::fmt(at50);
        return at0 == 0 && check::near(at25, 0.5, 1e-9) && at50 == 1;
    });
    check::test("ramp not shorter than ui fails", [&](std::string& d) {
        auto r = check::run_tool(dir, "prbspwl", "--bits 20 --ui 100e-12 --ramp 100e-12");
        d = "exit " + std::to_string(r.status) + ", " + check::oneline(r.err);
        return r.status == 2 && r.out.empty();
    });
    check::test("missing --ui fails", [&](std::string& d) {
        auto r = check::run_tool(dir, "prbspwl", "--bits 20 --ramp 50e-12");
        d = "exit " + std::to_string(r.status) + ", " + check::oneline(r.err);
        return r.status == 2 && r.out.empty();
    });
    return check::finish();
}
