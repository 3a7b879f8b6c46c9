# Block characterisation: most of a short run's CPU is its operating point

Symptom: in the block characterisation (benches/blocks/characterise.sh) at tt, the sampler's search took
101 CPU s for 21 transients of 0.7 ns, and each clock-path run (benches/blocks/clock.sp, 1.1 ns) 20 to 43 s.
ngspice's profile (`rusage all`; schematic, the script's decks of commit 6c96421) showed that the
transient's operating point was most of it: a sampler trial at tt spent about 1,560 of its 2,740 Newton
iterations there (dynamic gmin stepping failed, true gmin stepping converged), the 0.7 ns transient the
rest; the clock run at slow 3,436 of 4,405 iterations (28.5 of 36.5 s).

Cause: the npn13G2 model's internal nodes and thermal nodes, with the decks' bistable latches (div2, the
demultiplexers, the samplers' slaves), leave plain Newton from the junction guesses without a solution, and
gmin stepping then takes about 1,500 to 3,500 iterations. The sampler ran it again for each trial, though
every trial's operating point is the same (its data PWLs all start at 0 V).

Fix (sampler): a first pass computes the transient's operating point once (benches/sampler/sampler.sp under
`ngspice -D op_only`) and writes every node; benches/blocks/lib.sh (deck_op_nodesets, raw_nodesets) turns
its voltages into .nodeset lines for the trials. At tt a trial's operating point then took 44 iterations,
and the search (15 trials, its bracket also tightened on the same 0.25 ps grid) 34.6 CPU s with the same
setup, hold and clock-to-Q. At slow the nodesets do not spare gmin stepping (1,717 iterations with and
without them in one trial's operating point): the internal nodes of the devices (names with '#', which
.nodeset can't name: ngspice ignores them as non-existent nodes) start from the junction guesses, and plain
Newton fails there even with 1,000 iterations allowed (itl1); the cut at slow is the trial count alone
(343 to 272 CPU s), and the operating point moved within ngspice's tolerances, so the hold search's last
halving fell the other way (setup plus hold 15.00 against 14.75 ps, one 0.25 ps step).

Tried for the clock runs and not kept (tt and slow, the same decks):
- nodesets from ngspice's DC operating point (`op`, which converges by dynamic gmin stepping in 1,073
  iterations at slow) for the transient: the DC solution put div2's and the demultiplexers' latches and
  their self-heating in other stable states (a thermal node of div2 at 1.37 K in the DC solution, 0.0003 K
  in the transient's), the transient's operating point still needed gmin stepping, and the run took 62 s
  against 20 s at tt;
- nodesets from the tt corner's operating point for the slow corner's run: 1,876 iterations, 82 s;
- without div2's initial condition: the same figures to every printed digit, and the same iteration count
  (the initial condition is not what makes it hard);
- `.option gminsteps` 0, 3, 10 or 20: 2,020 to 2,222 iterations against 1,835;
- `optran 0 0 0 20p 2n 0` (the operating point by a pseudo-transient): 1,474 iterations against 1,835,
  with a different path to the latches' states;
- the two demux12 of benches/blocks/clockpath.inc as their input capacitance: the transient's operating
  point failed ("timestep too small") at tt and at slow.

Open: the clock runs' operating point (about 60 to 75 % of their CPU).
