# Test input of tests/results/test_results.sh (docs/results.sh), written for the test (not made by signoff)

A small sign-off run of a made-up configuration "fixture" (report.json and spec/values.csv as signoff 1.4
writes them, in run/, rotator/ and sampler/), its limits (limits.toml, rotator_limits.toml,
sampler_limits.toml), the [[cell]] entries of its two drawn blocks (config.toml: the rotator with its own
extracted netlist, the sampler with a layout alone), a pending list (pending) and two documents with the
generator's markers (readme.md, datasheet.md). The known answers:
- alpha (at least 0.5 UI at tt, slow, fast): 0.9 / 0.6 / 0.8, worst 0.6 at slow, the middle corner;
- beta (at most 12.5 ps): 9 / 7 / 8, worst 9 at tt, the first corner;
- gamma (at most 20 ps, at slow and fast only): 5 / 14, worst 14 at fast, the last corner;
- delta (a flow row): no value, failed and pending, on the pending list;
- eps (stretch, at most 15 pJ/bit, tt): 11.83, met (stretch);
- zeta (at most 20 ps, 3 mismatch samples at tt): 2.7, 3.3, 2.9, worst 3.3 at tt sample 2;
- omega (at least 6.8, at most 7.2 dB, tt): 7.1, worst 7.1 at tt (0.1 dB from the upper limit);
- drawn_step (the rotator's run, at most 12.5 ps): 8.17 / 7.76 / 8.97, worst 8.97 at fast, on the layout.
- drawn_aperture (the sampler's run, at most 20 ps): 11.2 / 14.6 / 9.8, worst 14.6 at slow, on the layout;
  with slow's and fast's values swapped by the test, worst 14.6 at fast.
- the sources: signoff's note of the cells on the schematic names clkbuf and div2 alone, so the lane's rows
  (alpha, eps) are "schematic, extracted rotators and samplers", the rotator bench's (beta, zeta) "extracted
  rotator", the sampler bench's (gamma) "extracted sampler", the model's (kappa) "model". The test names the
  rotator, the sampler or both in the note, and cuts the note short with and without the drawn blocks'
  extraction files (config.toml's) among the report's inputs.
- the datasheet's currents block: a copy of currents.md (a one-row fixture).
- kappa (stretch, no limit: recorded, a model row): 0.378 / 0.394 / 0.368, no worst, its range 0.368 to 0.394.
- the verdicts: the run ends SIGNOFF OPEN and the rotator's and the sampler's SIGNOFF PASS, the two that make
  tables; the test turns any of them into FAIL, which must fail, and copies the runs outside the checkout
  (under build/signoff/ of a made-up clone in a temporary folder), where the tables must name them from that
  clone's root.
