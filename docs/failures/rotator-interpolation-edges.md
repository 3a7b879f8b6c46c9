# rotator: interpolation steps of up to 19 ps with non-overlapping edges

Symptom (first cut, tt, schematic; a scratch transient of codes 0, 3, 4, 7, 8, 12, 15, 16, 31, 63, not kept
in the project, with the clock buffer loaded by the samplers): phase 0, 15.1, 34.4, 47.9, 50.2 ps at codes
0, 3, 4, 7, 8 (code 3 to 4: 19.4 ps, over the specification's 12.5 ps), up to 9.4 ps off the straight line
within the octant.

Cause: the summing node's time constant was ~24 ps (estimated: 375 ohm with ~65 fF of collectors, wire and
the clock buffer's input), while the two selected phases' current edges are ~10 ps wide and 50 ps apart. At
middle weights the output sits near zero between the two edges, so its crossing jumps instead of moving by
1/8 of 50 ps (the overlap condition of the reference's phase-rotator section, eqs. 5 and 6).

Fix: 100 fF cap_cmim per side on outp/outn (time constant ~50 to 55 ps, estimated). Steps in the octant
became 7.0, 9.4, 7.1, 6.0, 5.5, 5.2, 4.9, 5.0 ps (scratch, codes 0..8); benches/unit/rotator.sp over all 64
codes now gives 4.4 to 9.7 ps steps and 2.1 to 3.4 ps INL at the four corners. The remaining pattern (larger
steps at low weight of the later phase) is the single pole's exponential shape; a larger time constant
flattens it further at the cost of swing and slope at the clock buffer's input.
