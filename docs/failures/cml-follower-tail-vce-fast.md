# Follower and buffer tails: Vce above 1.6 V at the fast corner

Cause: a tail whose collector hangs on a node one Vbe below vcc (an emitter follower's output, or the
emitters of a pair driven at CML top level) has Vce = vcc - Vbe(pair or follower) - (vb - Vbe(tail)),
about 2.625 - 0.86 - 0.17 = 1.6 V at the fast corner (vcc 2.625 V, -40 C). A trial run of the
variants with that resistor shorted (schematic, fast): the demux12 followers' tails reached Vce 1.615 V
and the sampler's output-buffer tail 1.618 V; ngspice's safe-operating-area check flagged both.

Fix: a resistor in series with the tail's collector, which moves no level and costs no current: the
tail is a current source, so I x Rc comes off its Vce only. demux12 followers 2.5 kohm at 0.12 mA,
div2 followers 750 ohm at 0.4 mA, sampler buffer 400 ohm at 0.6 mA (each about 0.25 to 0.3 V). Largest
Vce at fast after the fix (benches/unit/run.sh NAME fast): sampler 1.39 V, demux12 1.34 V, div2 1.33 V.
At slow_cold the same tails keep 0.7 V or more.
