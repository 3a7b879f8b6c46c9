# deser5: slowing the shift register's output to move the ck5 window

What was tried: to move the ck5 load window later (toward div5's delay at slow), the slave inverter of
each dynamic shift flip-flop was given L = 0.3u (0.4/0.8u), so that sh0..sh4 change later after ck.

What happened (unit deck benches/unit/deser5.sp with the realistic ck/ck5 edges, schematic, scratch runs at
tt and slow): every word was wrong for ck5 at 150..400 ps after ck (tt and slow). Probing the nodes at tt,
sh rose to only ~0.95 V some 250 ps after its edge, and the load register's master node sat at 0.56 V
after ck5 rose: the weak long-channel output did not flip the load master before it closed, and the master's
keeper then pulled the node back.

Cause: each shift output drives the next stage, one load flip-flop's transmission gate and, through it, a
master node with a keeper; an L = 0.3u pmos at ss is too weak for that load and gives slow edges.

Fix: shift flip-flop inverters kept at L = 0.13u; the window was placed by the clock and data buffers
instead (see the header of circuits/deser5.sp).
