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
//   pulse_t0_ps            time of pulse_mv[0] after the start of the symbol's launch at the far end
//   pulse_mv               h(t) at the data-sampler input to one +1 symbol of the +-1 NRZ stream:
//                          v(t) = dc_mv + sum_k b_k h(t - k ui), h(pulse_t0_ps + i pulse_dt_ps) = pulse_mv[i]
//   dc_mv                  the fit's constant term
//   pulse_fit_rms_mv       rms residual of that fit (read and printed; not used in v(t))
//   rotator_phase_ps       64 values: rotator 0 at code c, rising crossing of its clock at the data
//                          samplers' pins after the rising crossing of ph0, unwrapped (increasing)
//   rotator_fall_ps        64 values: the same for the falling crossing (the ckn samplers' edge)
//   phase_origin_ps        time of a rising crossing of ph0 after t = 0 of the far end's stream (mod 400)
//   clock_delay_ps         rotator_phase_ps[0] at this corner
//   clock_delay_fast_ps    the same clock path at code 0 at the fast corner
//   clock_delay_slow_ps    the same at the slow corner
//   setup_ps, hold_ps, aperture_ps   the sampler's setup, hold and their sum (100 mVppd step); setup + hold
//                          >= 0, and aperture_ps within 0.01 ps of it
//   noise_mv_rms           front-end noise at the data-sampler input
//   clock_rj_ps_rms        clock-path random jitter
//   tx_rj_ps_rms           the far end's stated random jitter
#pragma once
#include <string>
#include <vector>

namespace linkmodel {

struct Params {
    std::string corner;
    double ui_ps = 0;
    double pulse_dt_ps = 0;
    double pulse_t0_ps = 0;
    std::vector<double> pulse_mv;
    double dc_mv = 0;
    double pulse_fit_rms_mv = 0;
    std::vector<double> rotator_phase_ps;  // 64
    std::vector<double> rotator_fall_ps;   // 64
    double phase_origin_ps = 0;
    double clock_delay_ps = 0;
    double clock_delay_fast_ps = 0;
    double clock_delay_slow_ps = 0;
    double setup_ps = 0, hold_ps = 0, aperture_ps = 0;
    double noise_mv_rms = 0;
    double clock_rj_ps_rms = 0;
    double tx_rj_ps_rms = 0;
};

// Reads and checks a parameter file; throws std::runtime_error with the file, line and key on any fault.
Params read_params(const std::string& path);

// The same from text (name is used in messages only).
Params parse_params(const std::string& text, const std::string& name);

// The model's total random jitter at the sampling clock: the clock path's and the far end's, independent,
// added in power: rj_ps_rms = sqrt(clock_rj_ps_rms^2 + tx_rj_ps_rms^2).
double rj_ps_rms(const Params& p);

}  // namespace linkmodel
