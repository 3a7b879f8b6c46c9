# Flow: setup slack -0.081 ns at the slow Liberty with the CTLE adaptation, on a phase-detector path

Symptom: the flow bench on the tree of commit a7a3116 (`NUM_CORES=2 bash benches/flow/run.sh`, beside other
work at a load of 9 to 11 on 8 cores; 4,615 s of wall time for the flow) routed with 0 violations but closed
with setup -0.081 ns at slow_1p08V_125C (total negative slack -0.145 ns), hold +0.235 ns at slow, setup
+1.114 / hold +0.045 ns at fast_1p32V_m40C. The specification's flow_setup_slow asks for at least 0 ns. Before
this cut's logic (the tree of commit 7e17291, NUM_CORES=2): setup +0.178 ns at slow, on the PRBS checker's
path.

Where: the worst path is not in the new module. It runs from u_words.edge_word_o[43] to
u_pd.early_grp_q[18] (the phase detector's first stage, its group counts of early votes): 3.23 ns of logic
and wire from the flop's clock to its D, thirteen cells with two placement buffers (0.35 and 0.28 ns).

Cause (analysis, not proved by a second run): the phase detector's path is unchanged; what changed is the
design around it. pl_ctle_adapt, the CTLE register and its read-backs added 99 flip-flops (1,454 against
1,355 in Yosys's generic synthesis) and 11,374 um2 of cells after the flow's synthesis (177,798 against
166,424 um2 in the clean-clone CI run of commit 2006e03); the routed design has 12,865 standard cells and
200,448 um2 of cells in a 322,237 um2 core (against 11,989, 183,654 and 301,236), so the 80-bit datapath's
wires grew, and the detector's path, which had slack to spare, crossed the 4 ns. The logic's margins at slow
were about 0.2 ns on several 80-bit paths before this cut.

Options first listed, before the fix below was found (a flow run takes 50 to 80 minutes here):
(1) a smaller adaptation (the span read-backs CTLE_SPAN01/23 as one register of the chosen span only, the
13-bit word counter shared with a shorter dwell range); (2) the phase detector's group count split over one
more stage (a latency change of the loop, which its header and the model's figures would have to follow);
(3) a second flow run of the same tree, to see how much of the 0.26 ns is placement's run-to-run spread.

Fix (commit fe43796, rtl/pl_phase_detector.sv): the detector's first stage made shallower without a
change of function or latency: popcount8 written as a balanced tree (pairs, quads, the eight) in place of an
eight-step running sum, and the group counts' flops without the word_en_i enable in front of them (stage 2
reads them only in the cycle after word_en_i, when they hold that word's counts, as before). The logic's bench
on that tree: 258 passed, 0 failed, the reset test 0 unknown outputs (`signoff sim signoff/periodlock.toml
logic`). The flow on that tree (`NUM_CORES=4 bash benches/flow/run.sh`, beside the clean-clone CI run and
other work, 2,487 s of wall time): 0 routing violations, setup +0.181 / hold +0.236 ns at slow_1p08V_125C,
setup +1.130 / hold +0.045 ns at fast_1p32V_m40C, derate 5.00 %; 12,658 standard cells, 197,247 um2 of cells
in a 319,008 um2 core (61.8 %); power 58.6 mW slow, 89.9 mW fast (the flow's own figures).
