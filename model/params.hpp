// params: the link model's parameter file, one corner's block figures (written by the block
// characterisation, benches/blocks/characterise.sh, read here).
//
// Format: plain text; a line whose first non-blank character is '#' is a comment, a blank line is skipped;
// every other line is `key = value` or `key = v1 v2 v3 ...` (an array, space separated, on one line).
// The reader is strict: an unknown key, a key given twice, a missing key, a value that is not a number
// (or a whole number where one is asked), an array of the wrong length or a value out of its range is an
// error (std::runtime_error naming the file, the line and the key).
//
// Keys (units in the names; every one is required):
//   corner                 the corner's name (text)
//   ui_ps                  unit interval
//   pulse_dt_ps            spacing of the pulse samples
//   pulse_t0_ps            time of the pulse's first sample after the start of the symbol's launch at the far end
//   rotator_phase_ps       64 values: rotator 0 at code c, rising crossing of its clock at the data
//                          samplers' pins after the rising crossing of ph0, unwrapped (increasing)
//   rotator_fall_ps        64 values: the same for the falling crossing (the ckn samplers' edge)
//   phase_origin_ps        time of a rising crossing of ph0 after t = 0 of the far end's stream (mod 400)
//   clock_delay_ps         rotator_phase_ps[0] at this corner
//   clock_delay_fast_ps    the same clock path at code 0 at the fast corner
//   clock_delay_slow_ps    the same at the slow corner
//   setup_ps, hold_ps, aperture_ps   the sampler's setup, hold and their sum (100 mVppd step); setup + hold
//                          >= 0, and aperture_ps within 0.01 ps of it
//   clock_rj_ps_rms        clock-path random jitter
//   tx_rj_ps_rms           the far end's stated random jitter
// and the received signal at the CTLE's settings, in one of two forms (a file of one form holds none of the
// other's keys):
//   per setting (the characterisation's files since the CTLE's peaking is set by register; CTLE setting k,
//   k = 0 .. ctle_settings - 1, pk1 .. pk_k high):
//   channel                the channel's name (text: 3db, 7db, 16db)
//   ctle_settings          the number of settings in the file, a whole number 1 .. 4 (the characterisation
//                          writes 4; setting k's keys must be there for every k below it, none above)
//   pulse_mv_sK            h(t) at the data-sampler input to one +1 symbol of the +-1 NRZ stream at setting K:
//                          v(t) = dc_mv_sK + sum_k b_k h(t - k ui), h(pulse_t0_ps + i pulse_dt_ps) = pulse_mv_sK[i];
//                          every setting's pulse has the same length (pulse_t0_ps and pulse_dt_ps are shared)
//   dc_mv_sK               the fit's constant term at setting K
//   pulse_fit_rms_mv_sK    rms residual of that fit (read and printed; not used in v(t))
//   noise_mv_rms_sK        front-end noise at the data-sampler input at setting K
//   one response (the old form, the files of the model's and the logic's test cases, tests/cases/*.params,
//   and the characterisation's files before this form): pulse_mv, dc_mv, pulse_fit_rms_mv, noise_mv_rms, as
//   the _sK keys above. Such a file is read as a channel at one fixed response that no CTLE setting moves:
//   Params::ctle_fixed is set, `ctle` holds that one response, and every setting 0 .. 3 that the logic drives
//   or a case asks for (table_of) takes it. Its channel is "fixed" (the name is the model's, no channel's).
#pragma once
#include <string>
#include <vector>

namespace linkmodel {

constexpr int ctle_setting_count = 4;  // the CTLE's register-set settings 0 .. 3 (rtl/pl_regs.sv, CTLE[1:0])

// The received signal at one CTLE setting.
struct CtleSetting {
    std::vector<double> pulse_mv;          // h on the shared grid (pulse_t0_ps, pulse_dt_ps)
    double dc_mv = 0;
    double pulse_fit_rms_mv = 0;
    double noise_mv_rms = 0;
};

struct Params {
    std::string corner;
    double ui_ps = 0;
    double pulse_dt_ps = 0;
    double pulse_t0_ps = 0;
    std::string channel;                   // "fixed" in a file of the old form
    bool ctle_fixed = false;               // the old form: one response for every setting
    std::vector<CtleSetting> ctle;         // ctle_settings entries (one in the old form)
    std::vector<double> rotator_phase_ps;  // 64
    std::vector<double> rotator_fall_ps;   // 64
    double phase_origin_ps = 0;
    double clock_delay_ps = 0;
    double clock_delay_fast_ps = 0;
    double clock_delay_slow_ps = 0;
    double setup_ps = 0, hold_ps = 0, aperture_ps = 0;
    double clock_rj_ps_rms = 0;
    double tx_rj_ps_rms = 0;

    // The index into `ctle` of CTLE setting k (0 .. 3): k itself, or 0 in the old form (one fixed response).
    // Throws std::runtime_error when k is not 0 .. 3 or the file holds no setting k.
    size_t table_of(int k) const;
    const CtleSetting& at(int k) const { return ctle[table_of(k)]; }
};

// Reads and checks a parameter file; throws std::runtime_error with the file, line and key on any fault.
Params read_params(const std::string& path);

// The same from text (name is used in messages only).
Params parse_params(const std::string& text, const std::string& name);

// The model's total random jitter at the sampling clock: the clock path's and the far end's, independent,
// added in power: rj_ps_rms = sqrt(clock_rj_ps_rms^2 + tx_rj_ps_rms^2).
double rj_ps_rms(const Params& p);

}  // namespace linkmodel
