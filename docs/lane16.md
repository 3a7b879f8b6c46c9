# The 16 dB lane (bench lane16)

The whole transistor lane of bench `lane` (benches/lane/run.sh, benches/lane/lane.sp) on the project's own
16 dB channel (benches/models/channel_16db.sp: the 7 dB channel's line with a 42.0 cm board trace, 16.00 dB at
5 GHz by ngspice .ac), with the CTLE setting that the logic's adaptation chose on the model and the code
that the logic then found. No compliance with a standard is claimed for the channel.

## What the bench runs

`signoff sim signoff/periodlock.toml lane16 --corner tt` (or `make lane16`) runs
`bash benches/lane/run.sh 16db`:

1. the block characterisation of the corner on that channel alone (`CHANNELS=16db
   benches/blocks/characterise.sh`): the pulse response and the front end's noise at each of the CTLE's four
   settings, the clock path, the sampler and the rotator table, into char/model_16db.params;
2. the link model's adaptation from reset with the Verilated logic (build/model/linkmodel --case adapt,
   PRBS7, 0 ppm, seed 1): the setting on the logic's lines ctle_o when its adaptation is done (checked
   against its CTLE_STATE read-back), and its rot_o word at the end of the run, with the loop locked; the
   bench fails if the adaptation is not done or the loop is not locked;
3. the transistor lane with pk1..pk3 and the 64 rotator lines tied to those words through 1 kohm, the run
   size of bench lane (4 words: 160 data bits and about 80 edge bits compared);
4. the model's margin and eye over the same bits at the same setting (--ctle K). No row reads them on this
   channel; a lane margin at or below 0 there is reported, not a failure (on the 7 dB channel it fails the
   bench, as before).

Rows, the project's own, at tt alone (signoff/periodlock.toml): lane16_errors (at most 0), lane16_bits
(at least 160) and lane16_eye_width (at least 0.5 UI, the specification's eye bar), on eye_width_ui: the lane's own measure
(build/tools/eyewidth on the data bus dbp - dbn at the data samplers' input, 0 V threshold, over the compared
window, in UI), the same measure as bench lane's.

## Runs

All from the schematic blocks with the extracted rotator (transistors), ngspice 45, one thread, at tt.

| run | tree | CTLE setting | code | errors / bits (data + edge) | eye width | energy | CPU |
|---|---|---|---|---|---|---|---|
| bench lane16 | commit da83b40 | 3 (adapted) | 12 (the logic's) | 0 / 236 (160 + 76) | 0.8708 UI | 11.817 pJ/bit | transient 1,207 s; characterisation 857.3 s |
| bench lane16 in the clean-clone CI run | commit 06d5017 | 3 (adapted) | 9 (the logic's) | no figure: the transient stopped at 10.17 ns at 4.5 ps (docs/failures/lane16-transient-qref-stop.md) | – | – | characterisation and adaptation ran through |
| design time, LANE_LINES of that run, LANE_CTLE=3, LANE_TMAX_PS=3 | commit 3b7c5de | 3 | 9 | 0 / 236 | 0.8710 UI | 8.627 pJ/bit | transient 1,812 s |
| design time, the same lines at the bench's own step (4.5 ps, then its retry at 3 ps) | commit 3b7c5de | 3 | 9 | 0 / 236 | 0.8710 UI | 8.627 pJ/bit | the stopped 4.5 ps run 627 s, the 3 ps run 1,664 s |
| design time, LANE_CODE=13 | commit 059d7c5 (the CTLE of before this cut, fixed peaking) | none (fixed) | 13 (set in LANE_CODE) | 0 / 236 (160 + 76) | 0.6479 UI | 11.816 pJ/bit | transient 1,182 s |

**Bench lane16**: `CHARACTERISE_WORKERS=1 signoff sim signoff/periodlock.toml lane16 --corner tt` on the tree of
commit da83b40 (CHARACTERISE_WORKERS sets how many characterisation runs go at once, and no figure). The
characterisation on the 16 dB channel took 857.3 CPU s (pulse and noise at the four settings 378.6 s, the
block runs 586.6 s in all, the rotator table 270.7 s). On its parameters the logic's adaptation on the model
(PRBS7, 0 ppm, seed 1) was done 4,722 words (37.78 us) after the reset's release, first lock at 4.256 us,
and chose setting 3, the logic's code-scan spans at settings 0..3 being 0, 2, 7 and 10 codes; the loop was
locked at code 12 at the end (rot_o 0x0f440f240f220f12). The transistor lane at setting 3 and code 12:
0 errors in 160 data and 76 edge bits (83 edge bits at a transition, all 83 of them the later bit), the
compared window [8.000, 23.819] ns; eye width 0.8708 UI at the data-sampler input (eye centre 20.668 ps,
sampling offset 19.581 ps); 118.17 mW (ivcc 44.637 mA, ivdd 5.479 mA), 11.817 pJ/bit; vb 0.9909 V, vtt
2.0745 V, their last crossings of 99 % of the window's mean at 5.48 and 10.49 ns (on the 7 dB channel in the
clean-clone CI run of commit 2006e03: 5.47 and 5.76 ns, vtt 2.0882 V; not looked into further here).
Against the model at the same setting (no row on this channel): the smallest sampling margin 23.109 ps
(lane) and 24.989 ps (model), 8.14 %; the eye width 0.8708 against the model's 0.9249 UI, 6.21 %. The model's
figures are at 0.3765 ps rms random jitter and 3.8086 mV rms noise (setting 3's, from the characterisation).
The same parameters with the adapt case's own default PRBS31 (`build/model/linkmodel --params
char/model_16db.params --case adapt`, run directly on that run's file) also end at setting 3 (spans 0, 3, 7
and 9 codes), locked at code 57.

**Design time**: `LANE_CODE=13 signoff sim signoff/periodlock.toml lane16 --corner tt` on the tree of commit
059d7c5, before this cut's CTLE had landed (the CTLE of before this cut, its peaking fixed; the lines pk1..pk3
were not yet slice ports). Code 13 was chosen from the two channels' pulse peaks alone (a scratch
ngspice transient of each channel between 50 ohm ends: the 16 dB peak 1,621 ps after the 7 dB one, that is
21 ps in the unit interval, about three codes after the 7 dB lane's code 9). It showed the 16 dB channel open
at the data samplers with the former CTLE, but narrower: 0.6479 UI against 0.8708 at setting 3 above. A second
design-time run (setting 3, code 13, this cut's CTLE) was stopped half-way to free the core for the bench
run and gave no figure.

Each run compares 160 data bits and about 80 edge bits: a short transistor run proves no error rate.

## The eye width as a row

Not a row yet. If it becomes one, the bar that fits is the specification's eye-width bar of 0.5 UI (which
the specification holds at the slow corner on the 7 dB channel), at tt on this channel: the one bench run
above gives 0.8708 UI, and the former CTLE 0.6479 UI at a hand-set code.
