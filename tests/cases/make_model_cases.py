#!/usr/bin/env python3
# make_model_cases.py: writes the synthetic parameter files of the link model's tests (tests/model), written
# by the project (not measured, not taken from elsewhere):
#   python3 tests/cases/make_model_cases.py tests/cases
# model_tiny.params   a 5-sample triangle pulse on a 50 ps grid, for the hand-worked convolution
# model_ideal.params  a symmetric pulse and an ideal linear rotator, for the loop's closed forms
# model_trap.params   a trapezoid pulse with no ISI and a known offset, for the eye's hand-worked width
# model_inverted.params  model_ideal's pulse with its sign turned (a crossed pair ahead of the samplers): a link
#                     whose PRBS checker sees every bit inverted and whose lock detector so never calls lock
# model_tiny_ctle.params   model_tiny's grid with four CTLE settings of the per-setting form (params.hpp), each
#                     its own triangle, dc and noise, for the hand-worked sums at each setting
# model_ideal_ctle.params  model_ideal per setting: settings 1 to 3 model_ideal's pulse, setting 0 its sign
#                     turned (model_inverted's), so that the received stream inverts while setting 0 is in force
import math
import sys

out = sys.argv[1] if len(sys.argv) > 1 else "."

def row(vals):
    return " ".join("%.6g" % v for v in vals)

def write(name, header, keys):
    with open("%s/%s" % (out, name), "w") as f:
        f.write("# %s: synthetic link-model parameters, written by the project by tests/cases/make_model_cases.py\n" % name)
        f.write("# (its generator; do not edit by hand). Not a corner's figures.\n")
        for line in header:
            f.write("# " + line + "\n")
        for k, v in keys:
            f.write("%s = %s\n" % (k, v))

def ideal_rotator(x0):
    rise = [x0 + 6.25 * c for c in range(64)]
    return rise, [r + 200.0 for r in rise]

def common(rise, fall, origin, setup, hold, noise, crj, trj):
    return [("rotator_phase_ps", row(rise)), ("rotator_fall_ps", row(fall)), ("phase_origin_ps", "%g" % origin),
            ("clock_delay_ps", "%g" % rise[0]), ("clock_delay_fast_ps", "%g" % (rise[0] - 8)),
            ("clock_delay_slow_ps", "%g" % (rise[0] + 8)), ("setup_ps", "%g" % setup), ("hold_ps", "%g" % hold),
            ("aperture_ps", "%g" % (setup + hold)), ("noise_mv_rms", "%g" % noise),
            ("clock_rj_ps_rms", "%g" % crj), ("tx_rj_ps_rms", "%g" % trj)]

# tiny: h(0, 50, 100, 150, 200 ps) = 0, 10, 20, 10, 0 mV; dc 1 mV; aperture 50 ps of setup, no hold.
rise, fall = ideal_rotator(10.0)
write("model_tiny.params", ["v(t) = 1 + sum_k b_k h(t - 100 k): worked by hand in tests/model/test_model.cpp"],
      [("corner", "tiny"), ("ui_ps", "100"), ("pulse_dt_ps", "50"), ("pulse_t0_ps", "0"),
       ("pulse_mv", "0 10 20 10 0"), ("dc_mv", "1"), ("pulse_fit_rms_mv", "0")]
      + common(rise, fall, 0, 50, 0, 1.0, 0.3, 0.4))

# ideal: a Gaussian-edged 100 ps symbol (sigma 15 ps), 200 mV high, centred at tc = 1335 ps: symmetric about
# tc, so the data crossings fall at tc +- 50 = 85 ps modulo 100. Ideal rotator: 10 ps + 6.25 ps a code,
# fall = rise + 200; phase_origin 0; aperture symmetric (2 + 2 ps). Edge sampler E0 (rotator 1, code c + 8)
# is at 10 + 6.25 (c + 8) = 60 + 6.25 c: on the crossing (85 mod 100) at c = 4 mod 16.
tc, sigma, amp, t0, dt = 1335.0, 15.0, 200.0, 1100.0, 1.0
def edge(x):
    return 0.5 * (1 + math.erf(x / (sigma * math.sqrt(2))))
n = int(470 / dt) + 1
h = [amp * (edge(t0 + i * dt - (tc - 50)) - edge(t0 + i * dt - (tc + 50))) for i in range(n)]
write("model_ideal.params", ["symmetric pulse centred at 1335 ps, ideal linear rotator: the edge samplers sit on",
                             "the crossing at code 4 mod 16 (worked in the generator and in the test)"],
      [("corner", "ideal"), ("ui_ps", "100"), ("pulse_dt_ps", "%g" % dt), ("pulse_t0_ps", "%g" % t0),
       ("pulse_mv", row(h)), ("dc_mv", "0"), ("pulse_fit_rms_mv", "0")]
      + common(rise, fall, 0, 2, 2, 1.0, 0.3, 0.4))
write("model_inverted.params", ["model_ideal's pulse with its sign turned: the received stream is inverted, every",
                                "checked bit is in error and the link cannot lock (its lock run ends at the time-out)"],
      [("corner", "inverted"), ("ui_ps", "100"), ("pulse_dt_ps", "%g" % dt), ("pulse_t0_ps", "%g" % t0),
       ("pulse_mv", row([-v for v in h])), ("dc_mv", "0"), ("pulse_fit_rms_mv", "0")]
      + common(rise, fall, 0, 2, 2, 1.0, 0.3, 0.4))

# trap: a trapezoid, A = 100 mV flat over |t - tc| <= 40 ps, linear to 0 at |t - tc| = 60 ps, tc = 1000 ps,
# on a 1 ps grid; dc = 50 mV = A / 2. Neighbouring symbols' ramps overlap and sum to A, so v crosses 0 V only
# at transitions: falling at tc + 40 + 10 (1 + dc/A) = tc + 55, rising at tc + 40 + 10 (1 - dc/A) = tc + 45
# (mod 100): two folded phases 10 ps apart, eye width (100 - 10) / 100 = 0.90 UI, centre at tc + 100 = 0
# mod 100.
tc, a = 1000.0, 100.0
def trap(t):
    x = abs(t - tc)
    return a if x <= 40 else (a * (60 - x) / 20 if x < 60 else 0.0)
t0 = 930.0
h = [trap(t0 + i) for i in range(141)]
write("model_trap.params", ["trapezoid pulse, dc = A/2: eye width 0.90 UI, centre 0 ps mod 100 (worked above)"],
      [("corner", "trap"), ("ui_ps", "100"), ("pulse_dt_ps", "1"), ("pulse_t0_ps", "%g" % t0),
       ("pulse_mv", row(h)), ("dc_mv", "50"), ("pulse_fit_rms_mv", "0")]
      + common(rise, fall, 0, 2, 2, 1.0, 0.3, 0.4))

# The per-setting form (model/params.hpp): the keys of `common` but noise_mv_rms, then channel, ctle_settings
# and for each setting K pulse_mv_sK, dc_mv_sK, pulse_fit_rms_mv_sK, noise_mv_rms_sK.
def per_setting(head, settings, channel, rest):
    keys = list(head) + [("channel", channel), ("ctle_settings", "%d" % len(settings))]
    for k, (pulse, dc, noise) in enumerate(settings):
        keys += [("pulse_mv_s%d" % k, row(pulse)), ("dc_mv_s%d" % k, "%g" % dc), ("pulse_fit_rms_mv_s%d" % k, "0"),
                 ("noise_mv_rms_s%d" % k, "%g" % noise)]
    return keys + [kv for kv in rest if kv[0] != "noise_mv_rms"]

# tiny per setting: model_tiny's grid (50 ps, t0 0), h and dc at each setting:
#   s0: 0 10 20 10 0, dc 1 (model_tiny's); s1: 0 5 10 5 0, dc 2; s2: 0 20 40 20 0, dc -1; s3: 0 -10 -20 -10 0, dc 0;
#   noise 1, 2, 3, 4 mV rms. Bits 1 0 1: v(150) = dc + h(150) - h(50), v(200) = dc + h(200) - h(100) + h(0):
#   s0 1 / -19, s1 2 / -8, s2 -1 / -41, s3 0 / 20 (worked in tests/model/test_model.cpp).
rise, fall = ideal_rotator(10.0)
write("model_tiny_ctle.params", ["model_tiny at four CTLE settings (the per-setting form): hand-worked sums at each"],
      per_setting([("corner", "tiny"), ("ui_ps", "100"), ("pulse_dt_ps", "50"), ("pulse_t0_ps", "0")],
                  [([0, 10, 20, 10, 0], 1, 1.0), ([0, 5, 10, 5, 0], 2, 2.0), ([0, 20, 40, 20, 0], -1, 3.0),
                   ([0, -10, -20, -10, 0], 0, 4.0)], "tiny", common(rise, fall, 0, 50, 0, 1.0, 0.3, 0.4)))

# ideal per setting: model_ideal's pulse at settings 1 to 3, its sign turned at setting 0 (the same grid); noise
# 0.5, 1.0, 1.5, 2.0 mV rms at settings 0 to 3 (each far below the 200 mV pulse: no error from it).
tc, sigma, amp, t0, dt = 1335.0, 15.0, 200.0, 1100.0, 1.0
n = int(470 / dt) + 1
h = [amp * (edge(t0 + i * dt - (tc - 50)) - edge(t0 + i * dt - (tc + 50))) for i in range(n)]
write("model_ideal_ctle.params", ["model_ideal per CTLE setting: settings 1 to 3 its pulse, setting 0 the pulse with its",
                                  "sign turned, so that the received stream is inverted while setting 0 is in force"],
      per_setting([("corner", "ideal"), ("ui_ps", "100"), ("pulse_dt_ps", "%g" % dt), ("pulse_t0_ps", "%g" % t0)],
                  [([-v for v in h], 0, 0.5), (h, 0, 1.0), (h, 0, 1.5), (h, 0, 2.0)], "ideal",
                  common(rise, fall, 0, 2, 2, 1.0, 0.3, 0.4)))

# widest per setting: model_ideal's pulse h at setting 1; at settings 0, 2 and 3 the same pulse with a post-cursor
# of 0.9 h one unit interval later (h(t) + 0.9 h(t - 100)), normalised to the same peak: an eye that ISI
# narrows, so that setting 1 alone has the widest code-scan span (the scans in tests/model/test_model.cpp show it).
post = [h[i] + 0.9 * (h[i - 100] if i >= 100 else 0.0) for i in range(n)]
scale = max(h) / max(post)
post = [v * scale for v in post]
write("model_widest_ctle.params", ["model_ideal per CTLE setting: setting 1 its pulse, settings 0, 2 and 3 with a 0.9 post-cursor",
                                   "(narrower eyes): setting 1 alone has the widest code-scan span"],
      per_setting([("corner", "ideal"), ("ui_ps", "100"), ("pulse_dt_ps", "%g" % dt), ("pulse_t0_ps", "%g" % t0)],
                  [(post, 0, 1.0), (h, 0, 1.0), (post, 0, 1.0), (post, 0, 1.0)], "widest",
                  common(rise, fall, 0, 2, 2, 1.0, 0.3, 0.4)))
