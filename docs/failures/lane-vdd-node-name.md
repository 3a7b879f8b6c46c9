# lane: the CMOS half of the slice unpowered, because the top-level supply node was named vdd

Symptom (lane bench, tt, schematic, first full runs at codes 0 and 8): no rising edge of ck250, the 1:5
outputs stuck near 0.2 V, the sampling clocks dead (the rotators' unit tails floating), and the vdd source
delivering 44 nA, while the CML data path ran. An operating-point listing showed a node named "{vdd}"; the
listing of the expanded netlist showed every PMOS inside the slice on that node, not on vdd.

Cause: the deck's top-level supply node was named vdd, the same as the header's `.param vdd` (which
signoff supplies). Passed into the slice and on into its blocks, ngspice's parameter pass turned the node
into a separate node "{vdd}", connected to nothing but the blocks' supply pins. The blocks' own decks had
used other node names (vddc, vddd) and never met it.

Fix: the lane deck names its supply nodes vccl and vddl (benches/lane/run.sh); the slice's and the blocks'
port names stay vcc and vdd, as the block list gives them. The expanded listing then holds no "{vdd}".
