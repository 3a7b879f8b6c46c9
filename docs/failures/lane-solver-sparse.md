# lane: signoff's lane runs used Sparse 1.3, not the KLU that the bench asked for

Symptom: the lane bench's log under signoff (`LANE_CODE=54 signoff sim signoff/periodlock.toml lane
--corner tt`, tree of commit 005f7b8, 2026-12-20) says "Using SPARSE 1.3 as Direct Linear Solver", while
benches/lane/run.sh writes `option klu` into the run folder's .spiceinit and its comments, the deck's and
docs/failures/lane-maxstep-startup.md took the lane to be on KLU. The same deck run by hand in a folder holding
that .spiceinit says "Using KLU". The lane's CI transients also took far longer than the design-time trials
that preceded them (3,324 against 2,202 CPU s at tt: docs/failures/lane-maxstep-startup.md).

Cause: signoff starts each bench with SPICE_USERINIT_DIR set to its own folder (build/signoff/.../spice),
and ngspice then reads the .spiceinit there, not the one in the folder it runs in. signoff's init file loads
the OSDI models and sets the source path, but says nothing of the solver, and this ngspice's default is
Sparse 1.3. So every signoff run of the lane ran on Sparse, and the design-time trials by hand on KLU.

How much it costs: in the profile of docs/lane-profile.md (Sparse, tt) the matrix factorisation took 27 ms
and the solve 11 ms an iteration, of about 100 ms; in the held run of the same circuit (KLU, the slice at
power-up; its matrix has 26,885 fill-in entries on 174,628) they took 3.4 and 1.0 ms.

Fix: the deck asks for KLU itself (`option klu` in its .control section, before any analysis), which holds
whatever init file ngspice reads. The figures are in docs/lane-profile.md.

Left open: other command benches that write `option klu` into their own .spiceinit (benches/blocks/
currents.sh) meet the same; the rotator table, the sampler and the characterisation were not looked at.
