# test fixture configuration (tests/results/test_results.sh): the run's [[cell]] entries of the two drawn
# blocks, as signoff/periodlock.toml gives them; docs/results.py reads only these. The rotator has the
# project's own extraction (`extracted`), the sampler only its layout (signoff extracts it itself).
[[cell]]
name = "rotator"
layout = "build/layout/rotator.gds"
extracted = "build/layout/rotator_reduced.spice"

[[cell]]
name = "sampler"
layout = "build/layout/sampler.gds"
