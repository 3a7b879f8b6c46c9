// bits: PRBS generators, word recovery from the lane's CMOS outputs, and comparison with the sent PRBS.
//
// PRBS (Fibonacci LFSR, not inverted). The bits are numbered in the order sent, b[0] first; the seed is
// the first `order` bits sent, most significant bit first (seed 0x7F sends 1111111 first). Then
//   PRBS7  (x^7 + x^6 + 1):   b[k] = b[k-7] xor b[k-6],   period 127
//   PRBS31 (x^31 + x^28 + 1): b[k] = b[k-31] xor b[k-28], period 2^31 - 1
// So PRBS7 from seed 0x7F begins 1111111 0000001 0000011 0000101 ...
// A zero seed (or one wider than the register) is refused: the register would stay at 0.
//
// Words: at each rising crossing of the clock through vth in [t_from, t_to], after delay_s, each output is
// sampled (linear interpolation): 1 if v > vth, 0 if below; within vmargin of vth the bit is undecided (-1).
// Compare: the received stream r (word 0 bit 0 first, then word 0 bit 1, ...) against the reference
// sequence at every offset L of its period: mismatches(L) = #{i : r[i] != ref[(i + L) mod period]}; an
// undecided bit mismatches at every L. The best L gives the error count. Neither polarity nor bit order
// is searched, so an inverted stream or a wrong order shows as about half the bits in error (an inverted
// m-sequence agrees with every other shift of itself on about half its bits).
//
// Edges (2x oversampling): edge bit i is sampled between data bits i and i+1 (half a UI after data bit i).
// It is judged against the sent bits at the data's offset L: where ref[i + L] == ref[i + 1 + L] (no
// transition) it must equal them, and a mismatch or an undecided bit is an error; at a transition either
// value is right (it tells where the edge sampler sits), and it counts as late when it equals the later bit
// ref[i + 1 + L] (the edge sampler after the crossing). The last edge bit, with no next data bit, is not
// judged.
#pragma once
#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

#include "rawfile.hpp"

namespace bits {

std::vector<int> prbs7(size_t n, unsigned seed = 0x7F);
std::vector<int> prbs31(size_t n, uint32_t seed = 0x7FFFFFFFu);

// "d0:d39" -> d0, d1, ..., d39 ("d39:d0" counts down); a comma list "a,b,d0:d3" mixes both forms.
std::vector<std::string> parse_names(const std::string& spec);

struct Words {
    std::vector<double> edge_s;            // rising clock crossing of each word
    std::vector<std::vector<int>> words;   // words[w][bit]: 1, 0 or -1 (undecided)
    size_t undecided = 0;
};

// Samples plot.re[bit_vars[b]] delay_s after each rising crossing of plot.re[clock_var] through vth in
// [t_from_s, t_to_s] (scale = variable 0, time). Throws if there is no rising edge, or if a sampling time
// falls after the end of the data.
Words sample_words(const raw::Plot& plot, int clock_var, const std::vector<int>& bit_vars, double vth,
                   double vmargin, double delay_s, double t_from_s, double t_to_s);

// Word 0 bit 0 first.
std::vector<int> stream(const Words& w, size_t skip_words = 0);

struct Compare {
    size_t errors = 0;       // mismatches at the best offset (undecided bits included)
    size_t bits = 0;         // bits compared
    size_t offset = 0;       // best L: r[i] is compared with ref[(i + L) mod period]
    size_t second_best = 0;  // fewest mismatches over every other offset
    size_t undecided = 0;    // bits of r that were -1
};

// Searches every offset of `period` (ref holds one period). Throws if r is shorter than 7 bits.
Compare compare(const std::vector<int>& r, const std::vector<int>& period);

// compare() against one period of PRBS7 from `seed`.
Compare compare_prbs7(const std::vector<int>& r, unsigned seed = 0x7F);

struct EdgeCompare {
    size_t errors = 0;       // edge bits between two equal sent bits that differ from them (undecided included)
    size_t bits = 0;         // edge bits judged (those between two equal sent bits)
    size_t transitions = 0;  // edge bits at a transition of the sent bits (not judged)
    size_t late = 0;         // of those, the ones equal to the later bit
    size_t undecided = 0;    // undecided edge bits, judged or not
};

// Judges the edge stream e against `period` at the data's offset (see Edges above). Throws if e has fewer
// than 2 bits.
EdgeCompare compare_edges(const std::vector<int>& e, const std::vector<int>& period, size_t offset);

}  // namespace bits
