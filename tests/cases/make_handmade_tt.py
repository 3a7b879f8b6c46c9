#!/usr/bin/env python3
# make_handmade_tt.py: writes tests/cases/handmade_tt.params, a link-model parameter file written by the
# project by hand from design-time figures, for developing and testing the model before the block
# characterisation of a corner exists. It is NOT a corner's measured figures: the corner key says
# "handmade_tt", and every figure below is an estimate or a synthetic shape, each with its source.
#   python3 tests/cases/make_handmade_tt.py > tests/cases/handmade_tt.params
import math

ui = 100.0
dt = 1.0
# Pulse: a synthetic shape, not a simulation. One 100 ps +1 symbol through a Gaussian edge filter
# (sigma 18 ps, about 30 ps 20-80 %) and a one-pole tail (15 % of the response through an 80 ps pole,
# a stand-in for the channel's and the CTLE's residual low-frequency loss), 300 mV high (the data bus's
# 600 mVppd, docs/interfaces.md), centred 1305 ps after the launch so that the crossings fall near 55 ps
# modulo 100 ps, where the datasheet's "Rotator code of the lane bench" places them at tt.
amp, sigma, alpha, tau, tc = 300.0, 18.0, 0.15, 80.0, 1305.0
t0, t1 = 900.0, 2300.0
n = int((t1 - t0) / dt) + 1

def edge(x):  # Gaussian-filtered unit step
    return 0.5 * (1 + math.erf(x / (sigma * math.sqrt(2))))

ts = [t0 + i * dt for i in range(n)]
g = [amp * (edge(t - (tc - ui / 2)) - edge(t - (tc + ui / 2))) for t in ts]
# one-pole tail on the alpha share: y' = (x - y) / tau
y, tail = 0.0, []
for x in g:
    y += (x - y) * dt / tau
    tail.append(y)
h = [(1 - alpha) * a + alpha * b for a, b in zip(g, tail)]

# Rotator: 6.25 ps a code, a 2.5 ps bow across each octant (the rotator's design-time INL is 2.79 ps at tt,
# circuits/rotator.sp header), code-0 delay 36.6 ps (rotator) + 12.5 ps (clkbuf), both unit decks at tt
# (datasheet, "Rotator code of the lane bench"); the falling crossing 200 ps + 1 ps later (a 1 ps duty
# error, an estimate).
x0 = 36.6 + 12.5
rise = [x0 + 6.25 * c + 2.5 * math.sin(2 * math.pi * c / 8) for c in range(64)]
fall = [r + 201.0 for r in rise]
# Clock path at code 0 at fast and slow: the rotator's unit-deck code-0 delay there (30.3 / 43.1 ps) plus
# the clkbuf's 12.5 ps scaled by the same ratio to tt (an estimate: no clkbuf figure at those corners).
fast = 30.3 * (1 + 12.5 / 36.6)
slow = 43.1 * (1 + 12.5 / 36.6)

def row(vals):
    return " ".join("%.4f" % v for v in vals)

print("# handmade_tt.params: written by the project, by tests/cases/make_handmade_tt.py (its generator; do not")
print("# edit by hand). Design-time estimates and a synthetic pulse for developing the link model: NOT a")
print("# corner's measured figures. Sources of each figure are in the generator.")
print("corner = handmade_tt")
print("ui_ps = 100")
print("pulse_dt_ps = %g" % dt)
print("pulse_t0_ps = %g" % t0)
print("pulse_mv = " + row(h))
print("dc_mv = 0.5")                # an estimate: a small offset of the bus
print("pulse_fit_rms_mv = 0")       # not a fit
print("rotator_phase_ps = " + row(rise))
print("rotator_fall_ps = " + row(fall))
print("phase_origin_ps = 5")        # ph0's crossing at the rotator's pins lags the bench EMF by ~5 ps (phases.sp)
print("clock_delay_ps = %.4f" % rise[0])
print("clock_delay_fast_ps = %.4f" % fast)
print("clock_delay_slow_ps = %.4f" % slow)
print("setup_ps = 5")               # the sampler's window is "a few ps" (datasheet): an estimate
print("hold_ps = 3")
print("aperture_ps = 8")
print("noise_mv_rms = 1.0")         # an estimate pending the front end's .noise
print("clock_rj_ps_rms = 0.3")      # an estimate pending the clock path's .noise
print("tx_rj_ps_rms = 0.5")         # the far end's stated jitter in this file: an estimate
