# div5: synchronous reset release, and the master that held the next state

Why: rstn comes from the port's reset, asynchronous to ck (the logic on ck250 cannot release it, since
div5's reset holds ck250 low). div5 released its flip-flops straight from the pin, and the release-to-edge
recovery window was never characterised: a release close to a ck rising edge could leave the divider's
first state, and so ck5's first edge, undefined.

First fix: a two-flip-flop synchroniser on ck rising (set by rstn at once, released on the second ck
rising edge after rstn rises), its output the divider's reset; the divider was meant to move first on the
third ck rising edge.

What happened: in the chained deck (benches/unit/chain.sp, tt, schematic, rstn released at 3.0 ns) ck5
first rose 0.70 ns after the second ck rising edge after the release, one ck period early, while the div5
unit deck (release 280 ps before an edge) showed the third.

Cause (read from the circuit after that run): in reset each flip-flop forces its outputs (master
nor(m, rst), slave nand(s, rstn)) but its master node m still follows d while cp is low. Flip-flop a's d is
nua = nand(ub, uc) = 0 in reset, the opposite of its reset state; the synchroniser releases the reset just
after a ck rising edge, while cp is high and the slave transparent, so whenever the master's weak feedback
had not yet overwritten m, m = 0 went straight through and the divider counted at the release.

Fix: the nand takes the internal reset as a third input (nua = nand(ub, uc, rin) = 1 in reset), so every
flip-flop's input agrees with its reset state and a release in either clock phase moves nothing
(circuits/div5.sp). The synchroniser was then cut to one flip-flop: with two, ck250's first edge after a
given rstn release came 1.8 ns later than before (tt), which would have moved a word of the lane bench's
start-up into its compared window; with one it comes 1.0 ns later. The flip-flop has about half a ck
period (some 500 ps) to resolve before the divider samples its output; a release lands in its recovery
window once per reset at most. The divider now moves first on the second ck rising edge after rstn rises,
or on the first for a release up to about 100 ps after a ck rising edge at the pin (the synchroniser's
clock comes four inverters after the pin, so it still takes that edge). The release sweep of
benches/unit/div5.sp (rstn released at 14 points across one ck period) gives the edge that ck5 follows,
its first high time and any glitch before it, at each corner (figures in the header of circuits/div5.sp).
