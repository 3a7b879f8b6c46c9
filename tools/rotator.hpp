// rotator: the phase rotator's code-to-phase table, its steps and INL, and the edge checks of the dividers
// that its clock drives.
//
// Table (rottable): for each code's settled window [from, to) of a transient, every crossing of the clock
// (rising, then apart falling) in the window gives one phase: its time less the time of the latest rising
// crossing of the reference (the phase ph0p - ph0n) at or before it. A code's phase is the mean of its
// window's phases, each taken within half a period of the window's first (so that a phase near 0 or near
// the period is not split). The codes' phases are then unwrapped in window order: the first lies in
// [0, period), and each next one is moved by a whole number of periods to lie nearest the one before plus
// period / codes (the nominal step). spread is the largest difference between two phases of one window.
//
// Linearity (inl): of a table p[0..n-1] over one period T (n codes, nominal step T / n), the n steps are
// s[c] = p[c+1] - p[c] and the wrap s[n-1] = p[0] + T - p[n-1]. monotonic = the steps with s > 0; max and
// min step; DNL = largest |s - T / n|; INL = largest |e[c] - mean(e)| with e[c] = p[c] - c T / n.
//
// Edges (divider slips): of a clock's rising crossings in [from, to], every period (the time between two
// neighbouring crossings) must lie within tol_s of the nominal period, and the two gaps at the ends (from to
// the first, the last to `to`) must be at most nominal + tol_s. Each one outside is a bad period: a missed
// or an extra edge (a slip), a runt, or a clock that stopped. No edge at all is one bad period. A divider
// that loses or gains one edge of its input moves one of its periods by a whole input period, so tol_s must
// be under the smallest input period of the chain (rottable: a quarter of the rotator clock's period).
#pragma once
#include <cstddef>
#include <string>
#include <vector>

#include "wave.hpp"

namespace rot {

struct Window {
    int code;
    double from_s, to_s;
};

// "code from_s to_s" a line, '#' comment lines and blank lines skipped. Throws on any other line, a code
// outside 0..63, from >= to, or an empty file.
std::vector<Window> read_schedule(const std::string& path);

struct Phase {
    int code;
    double rise_s, fall_s;  // unwrapped (see above)
    double spread_s;        // largest spread of one window's rising or falling phases
};

// ref_rising_s: the reference's rising crossings (increasing). clock: the clock's crossings. Throws if a
// window holds no rising or no falling crossing of the clock, or a crossing has no reference crossing
// before it.
std::vector<Phase> phase_table(const std::vector<double>& ref_rising_s, const std::vector<wave::Crossing>& clock,
                               const std::vector<Window>& windows, double period_s, int codes = 64);

struct TableRow {
    int code;
    double rise_ps, fall_ps;
};

// The table file: '#' comment lines, then exactly `codes` lines "code rise_ps fall_ps", codes 0 .. codes-1
// in order, finite numbers. Throws on anything else: a missing, extra, repeated or out-of-order code, a
// short or long line, a word that is not a number, an empty or missing file.
std::vector<TableRow> read_table(const std::string& path, int codes = 64);

struct Linearity {
    int steps = 0;            // n
    int monotonic = 0;        // steps with s > 0
    double max_step = 0, min_step = 0;
    int max_step_at = 0;      // c of the largest step (s[c] goes from c to c+1; n-1 is the wrap)
    double dnl = 0, inl = 0;
    int inl_at = 0;           // code of the largest |e - mean|
    double inl_signed = 0;    // e - mean at that code
    double span = 0;          // p[n-1] - p[0]
};

// Units are those of p and period. Throws if p has fewer than 2 codes or holds a non-finite value.
Linearity linearity(const std::vector<double>& p, double period);

struct Edges {
    size_t edges = 0;       // rising crossings in the window
    size_t bad = 0;         // periods or end gaps outside the tolerance (see above)
    double shortest_s = 0;  // shortest and longest period between two edges (0 if fewer than 2 edges)
    double longest_s = 0;
};

Edges check_edges(const std::vector<double>& rising_s, double from_s, double to_s, double nominal_s, double tol_s);

}  // namespace rot
