# test fixture limits of the drawn sampler (tests/results/test_results.sh)
kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
[[corner]]
name = "slow"
[[corner]]
name = "fast"
[[spec]]
name = "drawn_aperture"
figure = "sampler.setup_hold_ps"
max = 20
cell = "sampler"
unit = "ps"
