# The 16 dB lane's transient stopped on the bias block's Qref

Symptom: in the clean-clone CI run of commit 06d5017, bench lane16 (tt) characterised the blocks on the 16 dB
channel and ran the logic's adaptation on the model (setting 3, the loop's code 9, rot_o 0x01447f2401227f12),
and then its transistor lane stopped at 10.17 ns: "Timestep too small; time = 1.01738e-08, timestep =
5.625e-24: trouble with xslice.xbias.xqref", at the 4.5 ps largest step. The deck's pause found no ck250 edge,
so lane16_errors, lane16_bits and lane16_eye_width had no value and the run ended SIGNOFF FAIL on them alone.
The four lanes on the 7 dB channel of the same run (the same step) ran through at every corner.

Cause: not found. The same stop on the same device has been met before (docs/failures/lane-maxstep-startup.md:
at 5 ps and above; docs/failures/characterisation-pulse-qref-stop.md: the pulse runs at the default reltol),
each time cleared by a smaller step. The 16 dB lane of the tree of commit da83b40 (before this cut's leaner
blocks and the CTLE's keepers) ran through at 4.5 ps.

Fix: the lane bench makes a transient that stops on "Timestep too small" again, whole, at a 3 ps largest step
(benches/lane/run.sh, commit 3b7c5de; it prints lane_step_ps, lane_attempts and sim_cpu_stopped_s), as the
characterisation does for its pulse runs. On the lines of that CI run (setting 3, code 9), tt, tree of commit
3b7c5de: at 3 ps directly (`LANE_LINES=... LANE_CTLE=3 LANE_TMAX_PS=3 signoff sim signoff/periodlock.toml
lane16 --corner tt`) 0 errors in 236 bits, eye 0.8710 UI, 1,812 CPU s; the bench's own retry (the same without
LANE_TMAX_PS) stopped again at 4.5 ps (627 CPU s) and then gave at 3 ps 0 errors in 236 bits and an eye of
0.8710 UI (1,664 CPU s; lane_attempts 2). No whole run has shown the retry yet.
Since then bench lane16 runs at 3 ps from the start (benches/lane/run.sh: the 16db channel's step), which is the
direct 3 ps run above; the retry stays for the other lanes.
