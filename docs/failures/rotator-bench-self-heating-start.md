# rotator / clkbuf benches: a static start skews the first ~20 ns (HBT self-heating)

Symptom (clkbuf unit deck, tt, schematic): 49.67 % duty cycle at the gain stage from a 50.00 % input, with a
symmetric circuit and symmetric loads; 50.00 % with the pair's self-heating switched off (selft=0 in a
scratch copy of the block, not kept).

Cause: the npn13G2 model's thermal network (Nx=1: rth ~11 K/mW, cth ~0.43 pJ/K, ~5 ns, computed from the
kit's model card). The operating point was taken with the input static, one device carrying the full 0.8 mA
(~0.7 mW, ~8 K above its partner); during the short transient the devices stay at that imbalance, a few mV
of offset. In the lane the clock runs and both devices average the same power.

Fix: both benches start their clocks at ts = 100 ps from the common mode (differential zero), so the
operating point holds each pair at half current, the clock's average: duty 50.00 %. The same applies to the
bench model benches/models/phases.sp, which starts static: in a scratch copy of the rotator deck with that
model, codes 0..9 at tt moved by -0.29 to +0.28 ps at the rotator's output and -1.08 to +1.01 ps at the
clock buffer's against the balanced start. A bench using it should start balanced, or run ~20 ns first.
