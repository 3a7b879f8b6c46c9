# div5 and deser5: ck5 could not be centred in deser5's load window at every corner

What was found: deser5 loads correctly when ck5 rises within a window after a ck rising edge, 225..950 ps
at tt, 300..1000 at slow, 350..1050 at slow_cold and 150..925 at fast (its unit deck, commit a962e71; fast
with tt's edges), and div5's ck5 came 492 / 692 / 638 / 358 ps after ck: 208 ps from the window's early
end at fast against the 250 ps asked, while slow had 308 ps on the late side.

Cause: the window's centre is half a ck period plus a few gate delays (the shift register's clock-to-q
after the internal clock, less the load register's ck5 path), so it moves only 113 ps from fast to
slow_cold; div5's delay from ck rising is all gate delay and moves 334 ps. A delay added to div5 scales
with the corner as well: about 42 ps more at fast would have cost about 80 ps at slow, below 250 ps there.

Fix: ck5 is retimed on ck falling. A flip-flop clocked half a period after the divider's (from its own
inverter pair on the ck pin) takes the divider's output, and one nand (with the reset) and one inverter
drive ck5: ck5 now rises half a period plus a short gate path after ck rising (tt: 695 ps), so that both
its delay and the window's centre are half a period plus gate delays. deser5's clock path got two more
inverters (for the d timing, docs/failures/c2mos-deser5-shift-clock-early.md), which moves the window later
by the same gate delays. The two long-channel delay inverters are gone. Figures at every corner in the
headers of circuits/div5.sp and circuits/deser5.sp.
