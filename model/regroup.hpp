// regroup: the slice's 1:2 (demux12) and 1:5 (deser5) stages as a regrouping of the samplers' decisions
// into the 40 data and 40 edge bits of one ck250 word (circuits/slice.sp, "Output order").
//
// A word is ten rotator cycles q = 0..9 (4 ns, one ck250 period); in cycle q data sampler Dj decides the
// bit at 100 j ps and edge sampler Ej the one at 50 + 100 j ps after the cycle's ck0p edge. The slice puts
// data bit n = 8 i + 4 h + j on deser5 (Dj) output qi, from demux12 output q_h, with q = 2 i + h; so
//   d[4 q + j] = Dj of cycle q,    e[4 q + j] = Ej of cycle q     (bit 0 first in time),
// and edge bit n lies between data bits n and n + 1 (e39 between d39 and the next word's d0).
// Framing: word w holds cycles m0 + 10 w .. m0 + 10 w + 9 of the run (m0 = the run's first cycle). Which
// cycles the dividers group depends on their state at reset, an arbitrary but constant choice; the logic's
// Alexander detector and its self-synchronising checker do not depend on it. Latency: link.hpp.
#pragma once
#include <cstdint>

namespace linkmodel {

struct Word {
    uint64_t data = 0;  // bits 0..39
    uint64_t edge = 0;  // bits 0..39
};

// decisions[q][s]: cycle q (0..9), sampler s (0..7 = D0 D1 D2 D3 E0 E1 E2 E3), 0 or 1.
inline Word regroup(const int decisions[10][8]) {
    Word w;
    for (int q = 0; q < 10; ++q)
        for (int j = 0; j < 4; ++j) {
            w.data |= static_cast<uint64_t>(decisions[q][j] & 1) << (4 * q + j);
            w.edge |= static_cast<uint64_t>(decisions[q][4 + j] & 1) << (4 * q + j);
        }
    return w;
}

}  // namespace linkmodel
