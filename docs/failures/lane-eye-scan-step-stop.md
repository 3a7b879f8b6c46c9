# lane: the eye scan's transients stop in the bias block at some data-rotator codes

Symptom (make eye-scan at tt, commit 7f9bbc1; the lane deck unchanged, the logic's code c = 54, the data
rotators 0 and 2 moved to c + o and c + o + 16, the edge rotators held at c + 8 and c + 24; schematic blocks
with the extracted rotator, KLU, window from 8 ns, 25.1 ns): ngspice stopped with "Timestep too small ...
trouble with xslice.xbias.xqref" (the bias block's reference HBT, the kit's VBIC with self-heating), after
"The temperature limiting function received NaN" at the start of the run, at
- offset -6 (data codes 48 and 0): 22.16 ns at the lane's 5 ps largest step (3,333 s of wall time);
- offset 9 (data codes 63 and 15): 20.66 ns at 5 ps (3,121 s);
- offset -6 again at 4.5 ps (benches/lane/eye_scan_rerun.sh, LANE_TMAX_PS=4.5, the fast corner's step):
  13.66 ns, earlier than at 5 ps.
Offsets -5 and 10 ran through at 5 ps (2,308 and 2,353 CPU s), as the lane bench's own tt run at c = 54
does (clean-clone CI of commit f1442cf). The bench fails such a run (ngspice's exit status), and the scan
records it as failed; nothing is measured from it.

What the stopped runs hold: their raw files end at the stop, and a diagnostic compare of the words before it
(build/tools/bitcheck over 8 to 20 ns, 3 words, 120 data bits; not a result of the bench, which compares 4
words) gave 0 data errors at offset -6 and 29 at offset 9 (5 ps runs).

Cause: not found. It is the failure met before in the same device (docs/failures/lane-maxstep-startup.md:
every step size down to 1e-23 s fails from a state that no step continues from, after the temperature
limiting's NaN); a shorter largest step moved the stop, it did not remove it, so the step is not the cause.
The codes reach that device through what the rotators draw from the bias block's mirrors and from the
shared supplies; which of these matters was not looked at.

Outcome: recorded as failed in docs/eye_scan_tt.txt and the rerun file. A third run at a 4 ps largest step
(benches/lane/eye_scan_rerun.sh, docs/eye_scan_tt_rerun_m6_4ps.txt) ran through: 0 errors in 160 data bits,
1,380 CPU s. The cause is not found, so the lane bench's 5 ps (4.5 ps at fast) can meet it at other codes;
the runs of every corner's lane bench at the logic's codes run through. Next: a run with
`.option method=gear` at 5 ps, the reference HBT's self-heating node looked at around the stop, and the
lane's start from a converged powered operating point (which also bears on the lane's CPU time).

Follow-up (iref from the real source, the bias loop compensated; 5 ps): offsets -6 and 9 were rerun at the
lane's own 5 ps step at the tree of commit 25911b0 (iref from benches/models/iref.sp, circuits/bias.sp with
65 to 69 deg of phase margin) with benches/lane/eye_scan_rerun.sh. The scan's run folder named in the
earlier records no longer exists on this machine, so the rerun's scan folder was put together in a scratch
folder: signoff's tt header and leaf blocks as its rotator bench writes them (the extracted rotator, this
tree's blocks) with the schematics of rx_term, ctle, cml_buf and demux12 added, and each offset's word made
by benches/lane/lines.sh's codes_word from the codes in docs/eye_scan_tt.txt (-6: 48, 62, 0, 14; 9: 63,
62, 15, 14; the scan's code c = 54). Both stopped again on xslice.xbias.xqref, earlier than before:
- offset -6: 5.56 ns (212 CPU s), while vb still settled (the window starts at 8 ns);
- offset 9: 11.26 ns (450 CPU s; vb had settled within 1 % at 5.47 ns).
Two variants of offset -6, cut at 12 ns (scratch copies of the deck; nothing committed): the compensated
bias block with the former ideal 100 uA iref stopped at 4.36 ns (228 CPU s), the former bias block (Qbh at
0.15 mA, Cvb 3.75 pF) with the real source at 6.36 ns (293 CPU s), both on the same device. Every one of
these stops falls 12.5 ps after a multiple of 50 ps, at the phases' edges, as before. So neither the
source nor the compensation removes the stop; each moves it, as a shorter step did. The rotator table's
trials at 10 ps (docs/failures/lane-maxstep-startup.md) show the same kind of stop moving to other HBTs when
Qref's nodes are made slower. Outcome: the two offsets stay recorded as failed at 5 ps; the rerun's record
(written by the script in its scratch output folder, not committed: its header holds this machine's paths)
is summarised here.
