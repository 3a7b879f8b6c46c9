# clkbuf: capacitive emitter degeneration skews the interpolated phases

Topology tried: the reference's clock-buffer section (capacitive degeneration to cut the DC gain and so the
DC offset passed to the samplers): split tails, 1.5 kohm rppd parallel 384 fF cap_cmim between the pair's
emitters (zero ~280 MHz, pole ~3 GHz).

Symptom (tt, schematic; a scratch transient of codes 0..8 of rotator plus clkbuf, not kept in the project):
the buffer's delay moved with the interpolator's weight: -0.7, -3.4, -6.5, -5.0, -2.2, -0.8, -0.5, -0.6,
-0.7 ps over weights 0..8 of one octant, i.e. ~6 ps of added INL. With the degeneration shorted the delay
held at 15.9 ps within 1.4 ps.

Cause: the degeneration is a lead network whose corner sits in the clock's band (280 MHz to 3 GHz); it
differentiates, and the interpolated waveforms differ in shape from code to code, so their crossings move by
different amounts. Putting the pole well below 2.5 GHz would need several pF.

Fix: a plain limiting pair (one tail) with emitter followers. DC offset is not cut by the buffer; the
rotator's own offset (matched loads, no trim) is what reaches the samplers.
