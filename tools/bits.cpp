// bits: see bits.hpp for the conventions.
#include "bits.hpp"

#include <cmath>
#include <cstdlib>
#include <stdexcept>

#include "wave.hpp"

namespace bits {
namespace {

// b[k] = b[k - order] xor b[k - tap], the first `order` bits being the seed, MSB first.
std::vector<int> lfsr(size_t n, unsigned order, unsigned tap, uint64_t seed) {
    if (seed == 0 || seed >> order)
        throw std::runtime_error("PRBS" + std::to_string(order) + " seed must be 1 .. 2^" +
                                 std::to_string(order) + " - 1");
    std::vector<int> b(n);
    for (size_t k = 0; k < n; ++k)
        b[k] = k < order ? static_cast<int>((seed >> (order - 1 - k)) & 1u) : b[k - order] ^ b[k - tap];
    return b;
}

// The argument checks of compare() and compare_edges(): a stream of at least `least` bits (named `what` in
// the message, which says what it is too few to do) and a reference period of at least 2 bits.
void check_lengths(const std::vector<int>& r, size_t least, const std::string& what, const std::string& to_do,
                   const std::vector<int>& period) {
    if (r.size() < least)
        throw std::runtime_error(std::to_string(r.size()) + " " + what + ": too few to " + to_do + " (" +
                                 std::to_string(least) + " or more)");
    if (period.size() < 2) throw std::runtime_error("reference sequence shorter than 2 bits");
}

}  // namespace

std::vector<int> prbs7(size_t n, unsigned seed) { return lfsr(n, 7, 6, seed); }
std::vector<int> prbs31(size_t n, uint32_t seed) { return lfsr(n, 31, 28, seed); }

std::vector<std::string> parse_names(const std::string& spec) {
    std::vector<std::string> names;
    size_t start = 0;
    while (start <= spec.size()) {
        size_t comma = spec.find(',', start);
        std::string item = spec.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        size_t colon = item.find(':');
        if (item.empty()) throw std::runtime_error("empty name in bit list '" + spec + "'");
        if (colon == std::string::npos) {
            names.push_back(item);
        } else {
            // prefix + first index ':' prefix + last index, e.g. d0:d39
            std::string a = item.substr(0, colon), b = item.substr(colon + 1);
            size_t da = a.find_last_not_of("0123456789") + 1, db = b.find_last_not_of("0123456789") + 1;
            if (da == a.size() || db == b.size() || a.substr(0, da) != b.substr(0, db))
                throw std::runtime_error("bad range '" + item + "' (expected e.g. d0:d39)");
            int from = std::atoi(a.c_str() + da), to = std::atoi(b.c_str() + db);
            for (int i = from;; i += from <= to ? 1 : -1) {
                names.push_back(a.substr(0, da) + std::to_string(i));
                if (i == to) break;
            }
        }
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    return names;
}

Words sample_words(const raw::Plot& plot, int clock_var, const std::vector<int>& bit_vars, double vth,
                   double vmargin, double delay_s, double t_from_s, double t_to_s) {
    if (plot.complex) throw std::runtime_error("plot '" + plot.plotname + "' is complex, not a transient");
    const std::vector<double>& t = plot.re[0];
    Words w;
    for (const wave::Crossing& c : wave::crossings(t, plot.re.at(clock_var), vth, t_from_s, t_to_s)) {
        if (!c.rising) continue;
        double ts = c.t_s + delay_s;
        if (ts > t.back())
            throw std::runtime_error("clock edge at " + wave::num(c.t_s) +
                                     " s is sampled after the end of the data; end --to earlier");
        std::vector<int> word;
        for (int var : bit_vars) {
            double v = wave::at(t, plot.re.at(var), ts);
            bool undecided = std::fabs(v - vth) < vmargin;
            word.push_back(undecided ? -1 : v > vth ? 1 : 0);
            w.undecided += undecided;
        }
        w.edge_s.push_back(c.t_s);
        w.words.push_back(word);
    }
    if (w.words.empty())
        throw std::runtime_error("no rising clock crossing of " + wave::num(vth) + " V in the window");
    return w;
}

std::vector<int> stream(const Words& w, size_t skip_words) {
    std::vector<int> r;
    for (size_t i = skip_words; i < w.words.size(); ++i) r.insert(r.end(), w.words[i].begin(), w.words[i].end());
    return r;
}

Compare compare(const std::vector<int>& r, const std::vector<int>& period) {
    check_lengths(r, 7, "bits", "compare", period);
    Compare c;
    c.bits = r.size();
    c.errors = c.second_best = r.size() + 1;
    for (int b : r) c.undecided += b < 0;
    for (size_t L = 0; L < period.size(); ++L) {
        size_t miss = 0;
        for (size_t i = 0; i < r.size(); ++i) miss += r[i] != period[(i + L) % period.size()];
        if (miss < c.errors) {
            c.second_best = c.errors;
            c.errors = miss;
            c.offset = L;
        } else if (miss < c.second_best) {
            c.second_best = miss;
        }
    }
    return c;
}

Compare compare_prbs7(const std::vector<int>& r, unsigned seed) { return compare(r, prbs7(127, seed)); }

EdgeCompare compare_edges(const std::vector<int>& e, const std::vector<int>& period, size_t offset) {
    check_lengths(e, 2, "edge bits", "judge", period);
    EdgeCompare c;
    const size_t n = period.size();
    for (size_t i = 0; i < e.size(); ++i) {
        c.undecided += e[i] < 0;
        if (i + 1 == e.size()) break;  // no next data bit
        int before = period[(i + offset) % n], after = period[(i + 1 + offset) % n];
        if (before == after) {
            ++c.bits;
            c.errors += e[i] != before;
        } else {
            ++c.transitions;
            c.late += e[i] == after;
        }
    }
    return c;
}

}  // namespace bits
