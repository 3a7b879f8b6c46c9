# Sampler setup and hold: the final decision alone is not a usable criterion

Setup and hold searched with "the output ends at the new value" as the only criterion gave setup
5.7 ps and hold -2.8 ps at tt, a window of 2.9 ps (benches/unit/run.sh sampler tt, schematic:
setup_dec_ps, hold_dec_ps). Cause: a latch decides on a weighted average of its input over a short
window; a step one way and a step the other way flip the decision at nearly the same instant, so the
two searches find the same point and setup + hold comes out near zero (here only the latch's memory of
its last state keeps it positive). It says nothing about how late an edge may come before the decision
is slow.

Fix: the deck's figure setup_hold_ps uses a deadline: the output must cross to the new value within
1.1 x its clock-to-Q for a well set-up 100 mVppd step (a 10 % push-out, as flip-flops are characterised
in cell libraries). That gives 8.2 ps at tt and 13.2 ps at slow. The decision-only figures are still
printed beside it.
