# sampler: the planted fault's patch stopped applying when the output buffer went

What was found: the first commit of this cut that removed the sampler's output buffer (the slave latch
driving the demux12 directly) changed the lines around the master latch's instance in circuits/sampler.sp:
the slave's line now ends on `qp qn` instead of `sp sn`, and the buffer's comment and devices are gone.
The planted fault tests/faults/sampler_master_tail_width.patch carries those lines as its context, so it
no longer matched the file: the fault circuit_sampler_master_tail_width (signoff/periodlock.toml) could not
have been applied, which fails the sign-off run's fault check. Found by reading the patch against the new
file before any sign-off run (the old patch was not itself run against it).

Cause: a patch holds three lines of context either side of its change; the change to the block moved
two of them.

Fix: the patch regenerated against the final circuits/sampler.sp (the same one-line slip: the master's
tail emitter resistor at w=1u), its opening lines kept and its figures updated. On a copy of the tree with it
applied, `signoff sim signoff/periodlock.toml sampler --corner slow` gave 28.50 ps (setup 18.98, hold
9.52 ps) against 10.00 ps on the clean tree, above the specification's 20 ps: still caught at slow.
`patch -p1 --dry-run` and `git apply --check` both accept it on the tree of the commit that regenerates it.
Not run: signoff's own fault run (`signoff run ... --only faults`); the clean-clone CI run makes it.

Since then: the sampler is drawn (layout/sampler.py) and every bench simulates its extraction, so the
fault circuit_sampler_master_tail_width and its patch were removed; the circuit fault that the row
sampler_aperture catches is now circuit_clkbuf_load_width (tests/faults/clkbuf_load_width.patch, in the
clock buffer, which is still simulated from its schematic).
