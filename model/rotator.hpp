// rotator: the four phase rotators, from the logic's rot_o lines to each rotator's clock phase.
//
// Lines (docs/interfaces.md): rotator r has rot_o[16r +: 16] = {t7..t0, sb3..sb0, sa3..sa0}. Selector A
// (sa_i) picks phase 2i of the eight 45-degree phases (0/90/180/270 deg), selector B (sb_i) phase 2i + 1
// (45/135/225/315 deg); w = number of t lines high = B's weight in eighths (a thermometer: t0..t(w-1)).
// The output's phase in codes (8 codes a 45-degree phase) is the weighted position between the two
// phases, which must be neighbours:
//   w = 0:      phase 2a alone carries the current                 -> code 16 a
//   w = 8:      phase 2b + 1 alone                                 -> code 8 (2b + 1)
//   0 < w < 8:  A at 2a and B at 2b + 1 neighbours (2b + 1 = 2a +- 1 mod 8): octant k = min of the two
//               (mod 8, 7 when they are 0 and 7), m = w in an even octant (A leads), 8 - w in an odd one
//               (B leads)                                          -> code 8 k + m
// The first two are also the intermediate states of the decoder's retiming: while a selector's pair carries
// no current its line may move (zero, one or two of its lines high), and the phase is that of the pair
// that carries the current. Any other state (no or several lines high on a selector that carries current,
// non-neighbour phases, a thermometer with a gap) is illegal: decode() throws.
//
// Phase: the rotator table of the corner holds rotator 0's rising and falling crossings at each code c,
// unwrapped (increasing in c). Every rotator has the same circuit and the same phases, so rotator r at
// code c_r (its lines) takes the table's row c_r. A rotator's code is followed unwrapped, u (an integer,
// u mod 64 = its lines' code), moving by the signed least step between two decodes, so that a wrap from 63
// to 0 moves its clock one code later, not a period earlier:
//   rise_ps(u) = rotator_phase_ps[u mod 64] + period_ps floor(u / 64),   fall_ps(u) likewise.
// The table was measured at the nominal 400 ps period; under a frequency offset the wrap adds the actual
// period (the table's own entries are not rescaled: 300 ppm of a 400 ps span is 0.12 ps).
#pragma once
#include <cstdint>
#include <vector>

namespace linkmodel {

// The code (0..63) of one rotator's 16 lines; throws std::runtime_error on an illegal state.
int decode(uint16_t lines);

// The 16 lines of code c as the lane bench ties them (code_lines() of benches/lane/run.sh): one sa and one
// sb high, t0..t(w-1) high. Used by the tests and by the scan case.
uint16_t encode(int code);

class RotatorTable {
public:
    RotatorTable(std::vector<double> rise_ps, std::vector<double> fall_ps) : rise_(std::move(rise_ps)), fall_(std::move(fall_ps)) {}
    double rise_ps(long u, double period_ps) const { return at(rise_, u, period_ps); }
    double fall_ps(long u, double period_ps) const { return at(fall_, u, period_ps); }

private:
    static double at(const std::vector<double>& tab, long u, double period_ps);
    std::vector<double> rise_, fall_;
};

// One rotator's unwrapped code, followed across decodes.
struct RotatorCode {
    long u = 0;
    bool started = false;
    // Moves u to the code of `code` by the signed least step (-32..31); returns that step.
    int follow(int code);
};

}  // namespace linkmodel
