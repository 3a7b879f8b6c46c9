# channel: lumped loss with the physical skin/dielectric split reflected at the lump spacing

What was tried: lossless 50 ohm T segments with lumped loss between them, the skin network (R||L) in series
and the dielectric (R-C Debye branches) in shunt, as the physical line splits them: 8 to 40 lumps a side.

Cause: each lump reflects (series R/(2 Z0) against shunt G Z0/2, which balance only near 5 GHz, plus the
internal inductance), and evenly spaced lumps add their reflections in phase at multiples of 1/(2 x spacing):
S11 reached -10 dB and |S21| departed from the distributed line by 2 to 3.5 dB near those frequencies.

Fix: give each lump a shunt network that is the exact dual of its series branches (R' = Z0^2/R, C = L/Z0^2),
so series and shunt loss stand in Heaviside's ratio and each lump is matched to second order; put the highest
corners (8 and 35 GHz) in every one of 12 board lumps, so that no lump's reactance is large; spread the T
delays +-30%. Result: within 0.09 dB of the distributed line from 100 MHz to 20 GHz, S11 below -25 dB.
