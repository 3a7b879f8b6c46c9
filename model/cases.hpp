// cases: the model's runs (lock, drift, jtol), each built on one Link (link.hpp).
#pragma once
#include <cstdint>
#include <string>
#include <utility>
#include <vector>

#include "link.hpp"

namespace linkmodel {


struct LockResult {
    bool locked = false, timeout = false;
    double lock_us = 0;        // reset release to the first edge with locked_o (or the run's end)
    double settled_us = -1;    // reset release to the first edge with lock_state_o >= 1 (-1: never)
    int code = 0;
    uint64_t rot = 0;
    long u0 = 0;
    int integ = 0;
};

// Runs link from reset until locked_o, timeout_o or max_us after the release.
LockResult run_lock(Link& link, double max_us);

struct JtolTrial {
    bool locked = false;
    uint64_t bits = 0, model_errors = 0, logic_errors = 0;
};
struct JtolConfig {
    double ppm = 300, sj_hz = 4e5;
    uint64_t bits = 1000000;   // counted bits a trial (at least two jitter periods' worth)
    uint64_t seed = 1;
    double settle_us = 2;      // after lock, before the jitter starts
    double lock_max_us = 100;
    double resolution_uipp = 0.01, resolution_rel = 0.02;
    double hi_cap_uipp = 64;
    std::vector<std::pair<unsigned, unsigned>> reg_writes;
    bool require_lock = true;  // false: no wait for locked_o; settle_us after the writes, then the jitter
    bool noise = true, rj = true;
};
JtolTrial jtol_trial(const Params& p, const JtolConfig& c, double uipp);

struct JtolResult {
    double uipp = 0;           // largest amplitude with no error found
    double fail_uipp = 0;      // smallest failing amplitude found
    int trials = 0;
};
JtolResult jtol_bisect(const Params& p, const JtolConfig& c);

// The closed-form slew bound of a loop that moves one code (ui / 16) per 8 ns word clock:
//   A_pp = (1/16 UI) f_upd / (pi f_j),   f_upd = 125 MHz,
// less the slew that the frequency offset uses: x (1 - |ppm| / 781.25) (781.25 ppm = one code per word).
double slew_bound_uipp(double sj_hz, double ppm);

}  // namespace linkmodel
