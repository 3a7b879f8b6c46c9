// Tests of the PRBS generators, the stream comparison, and of bitcheck on a raw file that ngspice writes
// from a 250 MHz clock and four CMOS outputs carrying PRBS7 words.
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <string>
#include <vector>

#include "bits.hpp"
#include "check.hpp"

using check::fmt;

static std::string text(const std::vector<int>& b, size_t n) {
    std::string s;
    for (size_t i = 0; i < n && i < b.size(); ++i) s += b[i] ? '1' : '0';
    return s;
}

// A shift-register model written apart from bits.cpp: the register holds the next `order` bits to send,
// MSB first; each step sends the MSB and shifts in (MSB xor the bit at `tap`).
static std::vector<int> reg_prbs(size_t n, unsigned order, unsigned tap, uint32_t state) {
    std::vector<int> out;
    for (size_t i = 0; i < n; ++i) {
        unsigned msb = (state >> (order - 1)) & 1u, fb = msb ^ ((state >> (tap - 1)) & 1u);
        out.push_back(static_cast<int>(msb));
        state = ((state << 1) | fb) & ((1u << order) - 1u);
    }
    return out;
}

// n bits of PRBS7 (seed 0x7F) from bit `offset` on.
static std::vector<int> prbs7_at(size_t n, size_t offset) {
    std::vector<int> p = bits::prbs7(127), r;
    for (size_t i = 0; i < n; ++i) r.push_back(p[(i + offset) % 127]);
    return r;
}

static std::string show(const bits::Compare& c) {
    return "errors " + std::to_string(c.errors) + " of " + std::to_string(c.bits) + ", offset " +
           std::to_string(c.offset) + ", second best " + std::to_string(c.second_best) + ", undecided " +
           std::to_string(c.undecided);
}

// The lane's outputs: ck250 (rising crossings of 0.6 V at 1.025 ns + k x 4 ns), d0..d3 carrying word k
// from 0.2 ns after edge k (50 ps edges), word k bit j = PRBS7[(4k + j + 37) mod 127]; d2x is d2 held at
// 0.6 V (mid-rail) during word 5.
static const size_t n_words = 40, word_bits = 4, offset0 = 37;

static std::string pwl(const std::string& name, const std::vector<double>& level) {
    std::string s = "v" + name + " " + name + " 0 pwl(0 " + fmt(level[0]);
    for (size_t k = 1; k < level.size(); ++k) {
        double t = 1.025e-9 + 4e-9 * k + 0.2e-9;
        s += "\n+ " + fmt(t) + " " + fmt(level[k - 1]) + " " + fmt(t + 50e-12) + " " + fmt(level[k]);
    }
    return s + ")\n";
}

static void write_raw(const check::TempDir& dir) {
    std::vector<int> r = prbs7_at(n_words * word_bits, offset0);
    std::string deck = "* bitcheck test: 250 MHz clock and four 1.2 V CMOS outputs\n"
                       "vck ck250 0 pulse(0 1.2 1n 50p 50p 1.95n 4n)\n";
    for (size_t j = 0; j < word_bits; ++j) {
        std::vector<double> level;
        for (size_t k = 0; k < n_words; ++k) level.push_back(1.2 * r[k * word_bits + j]);
        deck += pwl("d" + std::to_string(j), level);
        if (j == 2) {
            level[5] = 0.6;
            deck += pwl("d2x", level);
        }
    }
    deck += ".control\nset filetype=binary\ntran 10p 160n\n"
            "write bits.raw v(ck250) v(d0) v(d1) v(d2) v(d3) v(d2x)\n.endc\n.end\n";
    check::ngspice(dir, "bits.sp", deck);
}

int main() {
    check::test("prbs7: period 127, 64 ones a period", [](std::string& d) {
        std::vector<int> p = bits::prbs7(3 * 127);
        size_t shortest = 0;
        for (size_t q = 1; q <= 127 && !shortest; ++q) {
            bool periodic = true;
            for (size_t i = 0; i + q < p.size() && periodic; ++i) periodic = p[i] == p[i + q];
            if (periodic) shortest = q;
        }
        size_t ones = std::count(p.begin(), p.begin() + 127, 1);
        d = "shortest period " + std::to_string(shortest) + ", ones " + std::to_string(ones);
        return shortest == 127 && ones == 64;
    });
    check::test("prbs7 seed 0x7F: first bits", [](std::string& d) {
        std::string s = text(bits::prbs7(28), 28);
        d = s;
        return s == "1111111000000100000110000101";
    });
    check::test("prbs7 equals a shift-register model, seeds 0x7F and 0x01", [](std::string& d) {
        bool same = bits::prbs7(500) == reg_prbs(500, 7, 6, 0x7F) && bits::prbs7(500, 0x01) == reg_prbs(500, 7, 6, 0x01);
        d = "seed 0x01 begins " + text(bits::prbs7(14, 0x01), 14);
        return same && text(bits::prbs7(7, 0x01), 7) == "0000001";
    });
    check::test("prbs31: seed first, b[k] = b[k-31] xor b[k-28], equals the register model", [](std::string& d) {
        std::vector<int> p = bits::prbs31(5000);
        bool rec = true;
        for (size_t k = 31; k < p.size(); ++k) rec = rec && p[k] == (p[k - 31] ^ p[k - 28]);
        d = "begins " + text(p, 40);
        return rec && text(p, 31) == std::string(31, '1') && p == reg_prbs(5000, 31, 28, 0x7FFFFFFFu) &&
               bits::prbs31(100, 0x12345) == reg_prbs(100, 31, 28, 0x12345);
    });
    check::throws("prbs7 seed 0 is refused", [] { bits::prbs7(10, 0); });
    check::throws("prbs7 seed 0x80 is refused", [] { bits::prbs7(10, 0x80); });
    check::test("bit names: d0:d3, d3:d0, a,b,d0:d1", [](std::string& d) {
        auto join = [](const std::vector<std::string>& v) {
            std::string s;
            for (const std::string& x : v) s += (s.empty() ? "" : ",") + x;
            return s;
        };
        std::string a = join(bits::parse_names("d0:d3")), b = join(bits::parse_names("d3:d0")),
                    c = join(bits::parse_names("a,b,d0:d1"));
        d = a + " | " + b + " | " + c;
        return a == "d0,d1,d2,d3" && b == "d3,d2,d1,d0" && c == "a,b,d0,d1" && bits::parse_names("d0:d39").size() == 40;
    });
    check::throws("bit names: d0:x3 is refused", [] { bits::parse_names("d0:x3"); });
    check::throws("bit names: an empty item is refused", [] { bits::parse_names("d0,,d1"); });

    check::test("stream at offset 37: errors 0, offset 37", [](std::string& d) {
        bits::Compare c = bits::compare_prbs7(prbs7_at(400, 37));
        d = show(c);
        return c.errors == 0 && c.offset == 37 && c.bits == 400 && c.second_best > 150;
    });
    check::test("3 flipped bits: errors 3", [](std::string& d) {
        std::vector<int> r = prbs7_at(400, 37);
        for (size_t i : {5, 200, 399}) r[i] ^= 1;
        bits::Compare c = bits::compare_prbs7(r);
        d = show(c);
        return c.errors == 3 && c.offset == 37;
    });
    check::test("bits 0 and 1 swapped in each 40-bit word: 2 errors per word where they differ", [](std::string& d) {
        std::vector<int> r = prbs7_at(400, 37);
        size_t expect = 0;
        for (size_t w = 0; w < 10; ++w) {
            expect += 2 * (r[40 * w] != r[40 * w + 1]);
            std::swap(r[40 * w], r[40 * w + 1]);
        }
        bits::Compare c = bits::compare_prbs7(r);
        d = show(c) + ", expected " + std::to_string(expect);
        return c.errors == expect && expect > 0 && c.offset == 37;
    });
    check::test("each 40-bit word reversed: errors large", [](std::string& d) {
        std::vector<int> r = prbs7_at(400, 37);
        for (size_t w = 0; w < 10; ++w) std::reverse(r.begin() + 40 * w, r.begin() + 40 * (w + 1));
        bits::Compare c = bits::compare_prbs7(r);
        d = show(c);
        return c.errors > 0.3 * c.bits;
    });
    // An inverted m-sequence disagrees with itself everywhere at the true offset and agrees on 64 of 127
    // bits at every other offset: the best offset then has 63 errors a period, and no offset stands out.
    check::test("inverted polarity: errors 63 a period, no unique offset", [](std::string& d) {
        std::vector<int> r = prbs7_at(4 * 127, 37);
        for (int& b : r) b ^= 1;
        bits::Compare c = bits::compare_prbs7(r);
        d = show(c);
        return c.errors == 4 * 63 && c.second_best == c.errors;
    });
    check::test("undecided bits count as errors", [](std::string& d) {
        std::vector<int> r = prbs7_at(200, 3);
        r[10] = r[150] = -1;
        bits::Compare c = bits::compare_prbs7(r);
        d = show(c);
        return c.errors == 2 && c.undecided == 2 && c.offset == 3;
    });
    check::throws("fewer than 7 bits is refused", [] { bits::compare_prbs7({1, 0, 1}); });

    // Edge bits: edge i sits between data bits i and i+1. Four whole periods of PRBS7 hold 4 x 64 transitions
    // (an m-sequence of period 127 has 64 runs), so 4 x 127 judged places split 256 transitions / 252 not.
    auto edges_of = [](const std::vector<int>& ref, bool late) {
        std::vector<int> e;
        for (size_t i = 0; i + 1 < ref.size(); ++i) e.push_back(ref[i] == ref[i + 1] ? ref[i] : late ? ref[i + 1] : ref[i]);
        return e;
    };
    auto show_e = [](const bits::EdgeCompare& c) {
        return "errors " + std::to_string(c.errors) + " of " + std::to_string(c.bits) + ", transitions " +
               std::to_string(c.transitions) + ", late " + std::to_string(c.late) + ", undecided " + std::to_string(c.undecided);
    };
    const std::vector<int> p7 = bits::prbs7(127);
    check::test("edges late at every transition: 0 errors, 252 judged, 256 transitions, 256 late", [&](std::string& d) {
        std::vector<int> e = edges_of(prbs7_at(4 * 127 + 2, 37), true);  // 4 x 127 + 1 edges: the last is not judged
        bits::EdgeCompare c = bits::compare_edges(e, p7, 37);
        d = show_e(c);
        return c.errors == 0 && c.bits == 252 && c.transitions == 256 && c.late == 256 && c.undecided == 0;
    });
    check::test("edges early at every transition: 0 errors, late 0", [&](std::string& d) {
        bits::EdgeCompare c = bits::compare_edges(edges_of(prbs7_at(4 * 127 + 2, 37), false), p7, 37);
        d = show_e(c);
        return c.errors == 0 && c.bits == 252 && c.transitions == 256 && c.late == 0;
    });
    check::test("two edges flipped between equal bits: 2 errors; one at a transition: none, late 255", [&](std::string& d) {
        std::vector<int> ref = prbs7_at(4 * 127 + 2, 37), e = edges_of(ref, true);
        size_t flipped = 0, at_transition = 0;
        for (size_t i = 0; i + 1 < e.size(); ++i) {
            if (ref[i] == ref[i + 1] && flipped < 2 && (i == 10 || i > 300)) { e[i] ^= 1; ++flipped; }
            if (ref[i] != ref[i + 1] && !at_transition && i > 100) { e[i] ^= 1; at_transition = 1; }
        }
        bits::EdgeCompare c = bits::compare_edges(e, p7, 37);
        d = show_e(c) + ", flipped " + std::to_string(flipped);
        return flipped == 2 && c.errors == 2 && c.late == 255 && c.bits == 252;
    });
    check::test("edges one place late (between bits i+1 and i+2): errors large", [&](std::string& d) {
        std::vector<int> e = edges_of(prbs7_at(4 * 127 + 3, 37), true);
        e.erase(e.begin());  // e[i] now sits between data bits i+1 and i+2
        bits::EdgeCompare c = bits::compare_edges(e, p7, 37);
        d = show_e(c);
        return c.errors > 60;
    });
    // (Late edges are the data one bit on, so at offset 38 they would read as early edges with no error:
    // that is why a far offset is the wrong one here.)
    check::test("edges judged at a wrong offset (57 for 37): errors large", [&](std::string& d) {
        bits::EdgeCompare c = bits::compare_edges(edges_of(prbs7_at(4 * 127 + 2, 37), true), p7, 57);
        d = show_e(c);
        return c.errors > 60;
    });
    check::test("undecided edge: an error between equal bits, not at a transition", [&](std::string& d) {
        std::vector<int> ref = prbs7_at(200, 5), e = edges_of(ref, true);
        size_t eq = 0, tr = 0;
        while (ref[eq] != ref[eq + 1]) ++eq;
        while (ref[tr] == ref[tr + 1]) ++tr;
        e[eq] = e[tr] = -1;
        bits::EdgeCompare c = bits::compare_edges(e, p7, 5);
        d = show_e(c);
        return c.errors == 1 && c.undecided == 2;
    });
    check::throws("fewer than 2 edge bits is refused", [&] { bits::compare_edges({1}, p7, 0); });

    check::TempDir dir("bits");
    try {
        write_raw(dir);
    } catch (const std::exception& e) {
        check::report(false, "ngspice writes the bits raw file", e.what());
        return check::finish();
    }
    std::string raw = "'" + (dir / "bits.raw") + "'", common = " --clock ck250 --vth 0.6 --from 0 --to 160e-9";
    check::test("sample_words: 40 words at the clock's rising crossings", [&](std::string& d) {
        raw::Plot p = raw::read_plot(dir / "bits.raw");
        bits::Words w = bits::sample_words(p, p.index("ck250"), {p.index("d0"), p.index("d1")}, 0.6, 0.12, 1e-9, 0, 160e-9);
        double worst = 0;
        for (size_t k = 0; k < w.edge_s.size(); ++k) worst = std::fmax(worst, std::fabs(w.edge_s[k] - (1.025e-9 + 4e-9 * k)));
        d = std::to_string(w.words.size()) + " words, edge times within " + fmt(worst) + " s";
        return w.words.size() == n_words && worst < 1e-13 && w.undecided == 0;
    });
    auto ran = [&](const std::string& name, const std::string& args, size_t errors, size_t bits, size_t offset,
                   size_t undecided, size_t words) {
        check::test(name, [&](std::string& d) {
            check::Run r = check::run_tool(dir, "bitcheck", raw + args);
            d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.out + r.err);
            return r.status == 0 && check::field(r.out, "errors") == errors && check::field(r.out, "bits") == bits &&
                   check::field(r.out, "offset") == offset && check::field(r.out, "undecided") == undecided &&
                   check::field(r.out, "words") == words;
        });
    };
    ran("bitcheck d0:d3: errors 0, offset 37", common + " --bits d0:d3", 0, 160, 37, 0, 40);
    ran("bitcheck --skip-words 2: offset 45", common + " --bits d0:d3 --skip-words 2", 0, 152, 45, 0, 38);
    ran("bitcheck d0,d1,d2x,d3 (one bit mid-rail): 1 undecided, 1 error", common + " --bits d0,d1,d2x,d3", 1, 160, 37, 1, 40);
    check::test("bitcheck d3:d0 (wrong order): errors large, exit 0", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "bitcheck", raw + common + " --bits d3:d0");
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.out + r.err);
        return r.status == 0 && check::field(r.out, "errors") > 0.25 * 160;
    });
    auto fails = [&](const std::string& name, const std::string& args, int status) {
        check::test(name, [&](std::string& d) {
            check::Run r = check::run_tool(dir, "bitcheck", args);
            d = "exit " + std::to_string(r.status) + ", " + r.err.substr(0, r.err.find('\n'));
            return r.status == status && !r.err.empty() && !check::has_field(r.out, "errors");
        });
    };
    fails("bitcheck: missing vector d4", raw + common + " --bits d0:d4", 1);
    fails("bitcheck: missing clock", raw + " --clock ck5 --vth 0.6 --from 0 --to 160e-9 --bits d0:d3", 1);
    fails("bitcheck: no clock edge in the window", raw + " --clock ck250 --vth 0.6 --from 0 --to 0.5e-9 --bits d0:d3", 1);
    fails("bitcheck: last sample after the end of the data", raw + common + " --bits d0:d3 --delay 3.5e-9", 1);
    fails("bitcheck: missing file", "'" + (dir / "none.raw") + "'" + common + " --bits d0:d3", 1);
    std::string t = check::slurp(dir / "bits.raw");
    check::spit(dir / "cut.raw", t.substr(0, t.size() / 2));
    fails("bitcheck: truncated raw", "'" + (dir / "cut.raw") + "'" + common + " --bits d0:d3", 1);
    fails("bitcheck: --prbs 31 is refused", raw + common + " --bits d0:d3 --prbs 31", 2);
    fails("bitcheck: --bits missing", raw + common, 2);
    // --edges: the data outputs again as the edge outputs, so each edge bit equals the earlier data bit.
    const std::vector<int> sent = prbs7_at(n_words * word_bits + 1, offset0);
    size_t transitions = 0;
    for (size_t i = 0; i + 1 < n_words * word_bits; ++i) transitions += sent[i] != sent[i + 1];
    check::test("bitcheck --edges d0:d3 (edges = data): 0 edge errors, late 0, judged + transitions = 159", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "bitcheck", raw + common + " --bits d0:d3 --edges d0:d3");
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.out + r.err) + "; transitions expected " +
            std::to_string(transitions);
        return r.status == 0 && check::field(r.out, "errors") == 0 && check::field(r.out, "edge_errors") == 0 &&
               check::field(r.out, "edge_late") == 0 && check::field(r.out, "edge_transitions") == transitions &&
               check::field(r.out, "edge_bits") == 159 - transitions;
    });
    check::test("bitcheck --edges d0,d1,d2x,d3: the mid-rail edge bit undecided, an error only between equal bits", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "bitcheck", raw + common + " --bits d0:d3 --edges d0,d1,d2x,d3");
        size_t k = 5 * word_bits + 2, expect = sent[k] == sent[k + 1];
        d = "exit " + std::to_string(r.status) + ": " + check::oneline(r.out + r.err) + "; edge errors expected " +
            std::to_string(expect);
        return r.status == 0 && check::field(r.out, "edge_undecided") == 1 && check::field(r.out, "edge_errors") == expect &&
               check::field(r.out, "errors") == 0;
    });
    check::test("bitcheck without --edges prints no edge figure", [&](std::string& d) {
        check::Run r = check::run_tool(dir, "bitcheck", raw + common + " --bits d0:d3");
        d = check::oneline(r.out);
        return r.status == 0 && !check::has_field(r.out, "edge_errors") && !check::has_field(r.out, "edge_bits");
    });
    fails("bitcheck: --edges with 3 outputs for 4 data outputs", raw + common + " --bits d0:d3 --edges d0:d2", 2);
    fails("bitcheck: --edges names a missing vector", raw + common + " --bits d0:d3 --edges d1:d4", 1);
    return check::finish();
}
