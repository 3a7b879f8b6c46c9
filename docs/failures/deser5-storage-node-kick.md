# deser5: the shift register's storage nodes kicked beyond the rails at fast

What was found: at fast (vdd 1.26 V) the master storage node of the dynamic shift flip-flops swung to
1.375 V and -0.11 V, more than the 1.2 V devices' 1.26 V across the inverter that it drives. With the
fast corner's own clock edges (90 ps, benches/unit/deser5.sp since the corner is passed in) and the four
added clock inverters, a scratch run of that deck (one transient at dl = 600 ps, every node of the deser5
read from the raw file) gave 1.463 V on the slave nodes, 1.382 V and -0.179 V on the master nodes.

Cause: charge of the transmission gate's device that turns off last. ckb comes one inverter after ckl, so
when the master closes its pmos turns off first and its nmos last, and when the slave closes the other way
round; the last device's channel charge and overlap, about 0.5 fC for the 0.45u pmos, lands on a storage
node of about 3 fF (the 0.4/0.8u inverter's gate and the gates' diffusions) that nothing drives:
about 0.15 V. A node already at the rail that the other device can no longer pull back stays beyond it
until the gate opens again, up to 400 ps.

Tried (the same scratch run): storage inverters 0.8/1.6u (twice the node capacitance): slave nodes
1.376 V, master nodes 1.344 V and -0.097 V; the same with the transmission gates' pmos at 0.3u: master
1.324 V and -0.098 V, but the pmos then passes a high more slowly at slow, and the deck's d input buffer
(node dx) already reached 1.373 V from its 40 ps input edges, so the narrower pmos was not kept.

Fix: storage inverters 0.8/1.6u in every shift flip-flop (circuits/deser5.sp, deser5_dffd). The
overshoot is halved but not removed: what stays is listed in the header of circuits/deser5.sp with the
terminal-voltage check's figures at every corner (tools/vterm), and remains open: removing it
needs matched complementary clocks or dummy compensation devices on each storage node.

Judged again against the devices' rating (docs/failures/cmos-terminal-check-against-rails.md): the
1.26 V above was the supply's tolerance at fast, not a device rating. The kit's sg13_lv cards rate each
terminal pair at 1.6 V; at fast the deser5's devices see at most 1.393 V (|Vgd| of a master
transmission-gate pmos, tools/mosv), none above the rating. The kick stays as described, with 0.21 V of
margin to the rating, and needs no repair: the three attempts above stand as they are, and the matched
clocks or dummy devices are not needed.
