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
    int ctle = 0;              // the CTLE setting in force at the end (the logic's ctle_o)
};

// Runs link from reset until locked_o, timeout_o or max_us after the release.
LockResult run_lock(Link& link, double max_us);

// The drift case: from reset at ppm with the clock-path delay at its fast-corner value; after lock (or the
// lock run's end: a link that does not lock is a result, not a failure to run) and settle_us, the delay moves
// fast -> slow in 100 us and back (clock.hpp) while bits PRBS31 bits are counted on the loop as it is. The
// logic's checker is cleared at the count's start (a CTRL write with err_clr, CTRL's other bits as read):
// the write goes in four edges before the settling ends, so that a locked link counts from the same edge as
// it would without it, and the run steps on until the write is applied and the counter reads 0.
struct DriftConfig {
    double ppm = 300, settle_us = 2, max_us = 100;
    uint64_t bits = 10000000, seed = 1;
    std::vector<std::pair<unsigned, unsigned>> reg_writes;
};
struct DriftResult {
    LockResult lock;           // the lock run before the count (lock.locked: drift_locked)
    double drift_us = 0;       // the count's length
    unsigned logic_errors = 0; // the logic's checker (prbs_err_o) at the count's end, counted from 0
    bool saturated = false;    // the checker's counter at 65535: logic_errors is then a lower bound
    uint64_t bits = 0, model_errors = 0;
    bool locked_at_end = false;
    uint64_t code_jumps = 0;
    int ctle = 0;              // the CTLE setting in force at the count's end
    long ctle_changes = 0;     // changes of the setting in the run (received.hpp's model of a change)
};
DriftResult run_drift(const Params& p, const DriftConfig& c);

struct JtolTrial {
    bool locked = false;
    uint64_t bits = 0, model_errors = 0, logic_errors = 0;
    int ctle = 0;              // the CTLE setting in force at the trial's end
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
    bool freeze_after_lock = false;  // true: CTRL freeze written after the lock and settle_us, before the
                                     // jitter: a loop that does not follow at all (the eye-limited floor)
};
JtolTrial jtol_trial(const Params& p, const JtolConfig& c, double uipp);

struct JtolResult {
    double uipp = 0;           // largest amplitude with no error found
    double fail_uipp = 0;      // smallest failing amplitude found
    int trials = 0;
    int ctle = 0;              // the CTLE setting at the end of the last trial
};
JtolResult jtol_bisect(const Params& p, const JtolConfig& c);

// The logic's own eye-width scan by rotator code (rtl/pl_regs.sv: CTRL[1] freeze, CODE_OFFSET, PRBS_ERR,
// CTRL[8] err_clr). From reset at ppm the link runs until locked_o; then CTRL = enable | freeze (| prbs31)
// holds the loop and the sequencer at the locked code c (the edge rotators 1 and 3 stay at c + 8, c + 24).
// For each offset o from `from` to `to`: CODE_OFFSET = o (the data decoders 0 and 2 walk to c + o and
// c + o + 16, one code a word), settle_edges more edges once rotator 0's code is c + o (the words sampled
// before the move leave the slice's and the logic's pipelines), err_clr, then `bits` data bits counted by
// the model's own check (link.hpp) and by the logic's checker (prbs_err_o, read checker_lag_edges after the
// model's count ends: the checker's own latency). The checker counts a wrong bit at each tap that it reaches
// (three times for PRBS7 and PRBS31, as the model's count does) and saturates at 65535.
struct CodeScanConfig {
    double ppm = 0;
    int prbs = 7;
    uint64_t seed = 1;
    uint64_t bits = 100000;     // counted data bits an offset
    int from = -16, to = 15;    // offsets, two's complement on 6 bits (-32..31)
    double lock_max_us = 100;
    long settle_edges = 8;
    long checker_lag_edges = 8;
    std::vector<std::pair<unsigned, unsigned>> reg_writes;
};
struct CodeScanPoint {
    int offset = 0;
    int code = 0;               // rotator 0's code as the logic drove it (code_o) while counting
    uint64_t bits = 0, model_errors = 0;
    unsigned logic_errors = 0;
    bool saturated = false;     // the logic's count reached 65535
    bool clean() const { return model_errors == 0 && logic_errors == 0; }
};
struct CodeScanResult {
    LockResult lock;
    int loop_code = 0;          // the loop's code c, held by the freeze
    bool locked_at_end = false;
    int ctle = 0;               // the CTLE setting in force at the scan's end (the logic's; --regs 0x0b=... sets it)
    long ctle_changes = 0;      // changes of the setting during the scan (0 unless the adaptation runs)
    std::vector<CodeScanPoint> points;
};
CodeScanResult code_scan(const Params& p, const CodeScanConfig& c);

// The error-free code span of a scan: the widest run of consecutive offsets, each clean (no error in either
// count), that holds offset 0. When offset 0 has errors (or is not in the scan) the span is 0 codes.
// open_lo / open_hi: the run reaches the scan's first / last offset, so the span is a lower bound there.
struct CodeSpan {
    int codes = 0;
    int lo = 0, hi = -1;        // the run's first and last offset (hi < lo when there is none)
    bool zero_clean = false;
    bool open_lo = false, open_hi = false;
};
// points: consecutive offsets in ascending order (one each), or it throws std::runtime_error.
CodeSpan code_span(const std::vector<CodeScanPoint>& points);

// The CTLE adaptation (rtl/pl_ctle_adapt.sv; its register CTLE 0x0B: [1:0] setting, [2] adapt_en; read-back
// CTLE_STATE 0x1A: [1:0] the setting on ctle_o, [2] busy, [3] done, [12:8] the chosen setting's span;
// CTLE_SPAN01 0x1B and CTLE_SPAN23 0x1C: the span found at each setting, 5 bits each at [4:0] and [12:8]).
// From reset at ppm on a prbs stream (31: CTRL's PRBS31 select is written first, link.hpp), the case writes
// CTLE = ctle_reg (the register's reset fields with adapt_en, unless changed) on the 4th edge after the
// release, then the given writes; the logic searches the settings itself once it enters phase lock, while the
// received signal follows its ctle_o (link.hpp). The run steps until CTLE_STATE's done bit (or max_us after
// the release), then after_us more, and reads the registers.
struct AdaptConfig {
    double ppm = 0;
    int prbs = 31;
    uint64_t seed = 1;
    double max_us = 2000;       // after the release, for the search to end
    double after_us = 20;       // after done: the loop at the chosen setting, before locked and code are read
    unsigned ctle_reg = 0xc776; // CTLE: setting 2, adapt_en, track 2^7, dwell 2^7, offsets to 12 (the reset fields)
    std::vector<std::pair<unsigned, unsigned>> reg_writes;
};
struct AdaptResult {
    LockResult lock;            // the first lock (run_lock, within max_us)
    bool done = false;          // CTLE_STATE[3] rose within max_us
    long lock_edges = -1;       // ck250 edges (4 ns) from the release to the first lock (its end, when it did not lock)
    long done_edges = -1;       // ck250 edges from the release to the first with done (-1: never); the logic's
                                // words (80 data bits, its 125 MHz word enable) are half as many
    double done_us = -1;        // the same in microseconds
    int setting = 0;            // CTLE_STATE[1:0] at the end: the setting that the logic drives
    int ctle = 0;               // the setting in force in the model's received signal at the end (from ctle_o)
    int chosen_span = 0;        // CTLE_STATE[12:8]
    int span[4] = {0, 0, 0, 0}; // CTLE_SPAN01 / CTLE_SPAN23
    unsigned state = 0;         // CTLE_STATE as read
    int code = 0;               // the logic's code_o at the end
    int loop_code = 0;          // CODE[13:8] at the end
    uint64_t rot = 0;           // the logic's rot_o at the end (the rotators' lines, as the lock case prints them)
    bool locked = false;        // locked_o at the end
    long ctle_changes = 0;      // changes of the setting in the run
};
AdaptResult run_adapt(const Params& p, const AdaptConfig& c);

// "LO:HI" with -32 <= LO <= HI <= 31 (decimal), or it throws std::runtime_error.
std::pair<int, int> parse_offsets(const std::string& s);

// The closed-form slew bound of a loop that moves one code (ui / 16) per 8 ns word clock:
//   A_pp = (1/16 UI) f_upd / (pi f_j),   f_upd = 125 MHz,
// less the slew that the frequency offset uses: x (1 - |ppm| / 781.25) (781.25 ppm = one code per word).
double slew_bound_uipp(double sj_hz, double ppm);

}  // namespace linkmodel
