# c2mos unit deck: its slow_cold figures came from the deck's own drive

What was found: benches/unit/c2mos.sp drove the converter from an ideal vb of 1.0 V, an input common mode
from a bench follower at 1 mA (25 to 70 mV below the slice's demux12 and div2 outputs) and ideal 30 ps
edges. At slow_cold the ideal vb left the HBT tail at about 55 uA (the bias block's vb tracks Vbe and
sits at 1.078 V there), and the figures read from that deck (clock duty 44.9 %, vcc current 122 uA) were
the deck's, not the slice's.

Fix: the deck now builds the drive as the slice does (benches/unit/c2mos.sp): the bias block (iref
100 uA) makes vb; a bench follower for rotator 0's clkbuf clocks div2, loaded by the eight demux12 clock
inputs; the clock instance sits on div2's I with its real load (16 deser5 ck pins, div5's two pin pairs,
the 150 fF wire); two data instances sit on a demux12's outputs, fed by a sampler-like source (the
sampler's 500 ohm collector load, 25 ps ramps) at the clock phase of the slice. Figures at every corner,
the duty included, are in the header of circuits/c2mos.sp.
