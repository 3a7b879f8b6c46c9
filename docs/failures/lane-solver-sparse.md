# lane: signoff's lane runs used Sparse 1.3, not the KLU that the bench asked for

Symptom: the lane bench's log under signoff (`LANE_CODE=54 signoff sim signoff/periodlock.toml lane
--corner tt`, tree of commit 005f7b8, 2026-12-20) says "Using SPARSE 1.3 as Direct Linear Solver", while
benches/lane/run.sh writes `option klu` into the run folder's .spiceinit and its comments, the deck's and
docs/failures/lane-maxstep-startup.md took the lane to be on KLU. The same deck run directly by ngspice in a folder holding
that .spiceinit says "Using KLU". The lane's CI transients also took far longer than the design-time trials
that preceded them (3,324 against 2,202 CPU s at tt: docs/failures/lane-maxstep-startup.md).

Cause: signoff starts each bench with SPICE_USERINIT_DIR set to its own folder (build/signoff/.../spice),
and ngspice then reads the .spiceinit there, not the one in the folder it runs in. signoff's init file loads
the OSDI models and sets the source path, but says nothing of the solver, and this ngspice's default is
Sparse 1.3. So every signoff run of the lane ran on Sparse, and the design-time trials run outside signoff on KLU.

How much it cost (tt, the logic's code 54, the machine shared with other runs; CPU seconds of the ngspice
process):

| run | solver | simulated | CPU s | CPU s a ns | iterations (a point) | load / factor / solve, ms an iteration |
|---|---|---|---|---|---|---|
| docs/lane-profile.md (commit 005f7b8, signoff sim) | Sparse 1.3 | 25.10 ns | 2,046 | 81.5 | 24,425 (4.22) | 53.9 / 25.6 / 8.7 |
| design-time run of commit ce9b3cd's deck, ramped start (commit 005f7b8's circuits) | KLU | 18.58 ns | 835 | 44.9 | 17,837 (4.18) | 42.5 / 3.9 / 1.1 |

KLU's matrix has 26,885 fill-in entries against Sparse's 46,392 (174,628 in the circuit). The transient took
1.8 times fewer CPU seconds a simulated ns, with the same iterations a point.

Fix: the deck asks for KLU itself (`option klu` in its .control section, before any analysis, commit
ce9b3cd), which holds whatever init file ngspice reads. The lane's later figures are in
docs/failures/lane-maxstep-startup.md.

Left open: other command benches that write `option klu` into their own .spiceinit (benches/blocks/
currents.sh) meet the same; the rotator table, the sampler and the characterisation decks were not looked
at here.
