# Rotator table: the falling crossing short of settled at slow

**Seen:** bench rotator at slow (the extracted rotator; the tree of commit e68ce6e, `signoff sim
signoff/periodlock.toml rotator --corner slow --samples 0 -j 1`): falling INL 5.19 ps, falling steps from
0.29 to 9.73 ps, where the rising crossing gives INL 2.39 ps and steps of 4.98 to 7.84 ps. No row judges the
falling crossing, but the link model's table carries it (rotator_fall_ps) for the samplers clocked on ck0n.

**Cause:** the table's schedule. A code's lines move about 40 ps after a rising crossing of ck0p - ck0n and
are held 806.25 ps, so its falling crossing is measured about 567 ps after the move and its rising one about
772 ps after it. At slow the unit that joins selector B's pair (the octants 0, 2, 4 and 6, codes 16j + 1 ..
16j + 8, where the thermometer adds weight to B) is not on yet at 567 ps. Held 1006.25 ps instead (both
crossings then 766 ps or more after the move; scratch runs of the deck without the chain, tree of commit
005f7b8), the falling crossing of the codes 16j + 2 .. 16j + 8 moved by +2.4 to +6.2 ps and that of the
codes 1, 17 and 33 by +1.8 to +2.2 ps (code 49: -0.32 ps), and that of the other octants by -0.36 to +0.08
ps; the rising crossing moved by -0.18 to +0.09 ps.

**Attempts** (bench rotator or its deck at slow, the extracted rotator):
1. the codes 8k + 1 held 1206.25 ps (commits 302f2db .. 1931a6b): mended tt (falling INL 3.11 ps);
2. the codes 8k + 2 held 1206.25 ps as well (tree of commit 4307984): falling INL 4.36 ps;
3. every code held 400 ps longer (table.sh's mode long, same tree, 645 CPU s): falling INL 2.16 ps;
4. every code held 1006.25 ps (1406.25 ps for 8k + 1; deck without the chain, tree of commit 005f7b8):
   falling INL 2.20 ps, largest falling step 7.63 ps, rising INL 2.35 ps; 309 CPU s against 242 s for the
   806.25 ps schedule (+28 %);
5. only the codes 16j + 1 .. 16j + 8 held 200 ps longer (1006.25 ps, 1406.25 ps for 16j + 1), which keeps
   the schedule's parity at every other octant's start (deck without the chain, tree of commit e68ce6e,
   63.3 ns against 56.9 ns): falling INL 2.41 ps, falling steps 5.38 to 7.47 ps; rising INL 2.39 ps and the
   largest rising step 7.84 ps as in the bench, every rising code within 0.18 ps of it, the other octants'
   falling codes within 0.03 ps of it; 218 CPU s. The same schedule at tt and fast (deck without the chain,
   same tree, against table.sh's mode nochain there): falling INL 2.87 against 3.22 ps at tt (code 56's
   falling crossing 0.52 ps later: short at tt too) and 3.33 against 3.51 ps at fast; rising INL 2.64
   against 2.74 and 3.17 against 3.17 ps, largest rising step 8.17 / 9.05 against 8.17 / 9.00 ps, every
   rising code within 0.19 ps (code 8 at tt); 207 and 242 CPU s against 225 and 254 s for the 806.25 ps
   schedule run about 35 minutes earlier (the load, not the schedule: it simulates 11 % more).

**Status:** mended by attempt 5's schedule, now table.sh's (the codes 16j + 1 .. 16j + 8 held 200 ps longer).
What forced it: with the drawn rotator's repaired layout (heavier tail lines and summing nets) the falling
crossing at slow fell back: in the clean-clone `.ci/run` of commit ecbc212 (stopped early for this), bench
rotator at slow gave 63 monotonic falling steps and falling INL 5.25 ps, and the lane's characterisation at
slow wrote a table whose falling crossing fell from code 49 (576.40 ps) to code 50 (576.18 ps), which the link
model refuses ("not increasing at code 50"), so the lane at slow failed. With the schedule, `signoff sim
signoff/periodlock.toml rotator --corner C --samples 0 -j 1` on the tree after commit ecbc212 (three runs at
once): slow 64 monotonic falling steps, falling INL 2.32 ps, largest falling step 7.01 ps, rising INL 2.13 ps
and largest rising step 7.52 ps (2.13 and 7.52 in the CI run), 347 CPU s (351 in the CI run); tt falling INL
2.66 ps (3.10), rising 2.50 / 7.41 ps (2.48 / 7.40), 331 CPU s; fast falling INL 3.19 ps (3.27), rising 3.02 /
8.30 ps (3.03 / 8.24), 402 CPU s. The eight longer codes add 6.4 ns to the 56.9 ns transient (63.3 ns).
