# channel: a 2 to 4 cm board trace cannot give 7 dB at 5 GHz

What was tried: the bench channel planned as a package of 5 to 8 mm plus a board trace of 2 to 4 cm.

Cause: a 50 ohm FR4 stripline (100 um x 18 um copper, er 4.0, tan delta 0.02, rough copper) loses about
37 dB/m at 5 GHz (skin 18.8 dB/m, dielectric 18.2 dB/m); a 7 mm package line adds 0.47 dB. With 2 to 4 cm
of board the channel loses 1.2 to 1.9 dB at 5 GHz, far from the specification's channel_loss (6.8 to 7.2 dB).
Reaching 7 dB in 3 cm would need about six times the loss per length of any board trace.

Fix: keep the per-length constants physical and lengthen the board trace to 17.7 cm (about 7 in, a short
chip-to-chip route), solved for 7.0 dB at 5 GHz by tests/channel/channel_fit.py. The channel's delay is then
1.21 ns instead of about 0.25 ns, which the lane's phase alignment (the phases model's tshift) absorbs.
