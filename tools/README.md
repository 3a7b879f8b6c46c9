# tools: measurers of ngspice results

C++17, standard library only, but for wide_space.py (below). `make -C tools` builds `build/tools/eyewidth`, `bitcheck`, `prbspwl`, `rawdump`,
`rottable`, `inl`, `pulsefit`, `crossings`, `vterm`, `mosv` and `sampmargin`;
`make -C tools test` builds and runs the tests in `tests/tools/`. Those tests run `ngspice -b` on small
decks that they write at run time, so they need ngspice on PATH; without it they fail. Every tool exits 0
only when it has measured something. On any error (file, vector, damaged raw, nothing to measure) it prints
a message on stderr, prints no figure, and exits 1, or 2 for a usage error.

## rawfile (library: `raw::read`, `raw::read_plot`)
Reads ngspice raw files, both binary and ascii (`set filetype=ascii`), real (tran, dc, op) and complex
(ac), with every plot in the file (`ngspice -b -r` writes one plot per analysis). `Plot::index("x")`
ignores case and finds `v(x)` too. The reader is strict: it throws on an unknown header field or flag, a
bad variable line, `No. Points: 0` (a run that wrote nothing), and a data section with fewer bytes or values
than No. Points x No. Variables (a truncated file).
Limits: "unpadded" files (vectors of unequal length) are refused. The whole file is held in memory with
its values: a 160 MB raw file takes about 330 MB and 0.4 s here.

## eyewidth: horizontal eye width
```
eyewidth RAW VECP VECN --ui 100e-12 --from T --to T [--vth 0] [--plot N]
eyewidth RAW VEC --ui 100e-12 --from T --to T --vth V    (single-ended; or VECN given as 0, or --vecn 0)
-> eye_width_ui = X   eye_centre_ps = X   eye_crossings = N
```
Method: every crossing of v = VECP - VECN through vth with a time in [from, to] (linear interpolation
between samples; a sample exactly at vth counts as above it) is folded modulo ui onto a circle. The largest
gap between neighbouring folded crossings, wrap-around included, is the eye width; the middle of that gap
is the best sampling phase (in ps, modulo ui). Fewer than 2 crossings is an error, never a width.
Limits: the width is the peak-to-peak jitter of the crossings in the window, with no extrapolation to a bit
error rate, so it shrinks as the run gets longer. ui must be the data's exact unit interval, because a
frequency offset folds as jitter. A glitch through vth counts as a crossing. The vertical opening is not
measured. Numbers are plain (`100e-12`, not `100p`).

## bitcheck: bit errors of the output words against PRBS7
```
bitcheck RAW --clock ck250 --vth 0.6 --bits d0:d39 --from T --to T
         [--delay 1e-9] [--vmargin V] [--skip-words N] [--prbs 7] [--seed 127] [--plot N]
-> errors = N   bits = N   offset = L   second_best = N   undecided = N   words = N
```
At each rising crossing of the clock through vth in [from, to], each output is sampled `--delay` later
(linear interpolation): 1 if v > vth, 0 below. A sample within `--vmargin` of vth is undecided and counts
as an error. The default is 0.2 x vth, i.e. 10 % of vdd for vth = vdd/2. `--bits` lists the outputs in bit
order, first name = bit 0 = first bit sent (`d0:d39`, `d39:d0`, or a comma list). The first
`--skip-words` words are dropped. The stream (word 0 bit 0 first) is compared with PRBS7 at each of its
127 offsets L: r[i] against prbs7[(i + L) mod 127]. `errors` is the mismatch count at the best L and
`second_best` the count at the next best. The tool exits 0 whatever the error count.
Neither polarity nor bit order is searched. An inverted stream or a wrong order therefore shows up as a
large count: an inverted PRBS7 gives 63 errors in every 127 bits, and `second_best` then equals `errors`,
which means no offset stands out.
Limits: a word whose sampling time falls after the end of the data is an error rather than being dropped
(end `--to` sooner).
The offset is meaningful only when `second_best` is well above `errors`. `--prbs 31` is refused: PRBS31
is generated (`bits::prbs31`), but its 2^31 - 1 offsets are not searched. Fewer than 7 bits is an error.

## bits (library)
`prbs7(n, seed = 0x7F)` is x^7 + x^6 + 1, b[k] = b[k-7] xor b[k-6]. `prbs31(n, seed = 0x7FFFFFFF)` is
x^31 + x^28 + 1, b[k] = b[k-31] xor b[k-28]. Both are Fibonacci registers, not inverted. The seed is the
first bits sent, most significant bit first, so PRBS7 from 0x7F begins 1111111 0000001 0000011 0000101.
The library also holds `sample_words`, `stream`, `compare` and `compare_prbs7` (see `bits.hpp`).

## rottable: the rotator's code-to-phase table and the dividers' edge checks
```
rottable RAW --schedule FILE --table OUT --slips OUT --count-from T --vth-cmos V [--period 400e-12] [--tol 0.25]
rottable RAW --chain div2 --schedule FILE --table OUT --slips OUT --count-from T [--period 400e-12] [--tol 0.25]
-> settle_ps = X   repeat_ps = X   clock_runts = N   divider_slips = N   NAME_edges = N   NAME_bad = N
```
`--chain div2` is for the deck without the CMOS chain (benches/rotator/table.sh's mode nochain): the raw file
need not hold cks and ck250, only ck0, div2_i and div2_q are checked, divider_slips counts div2's bad periods,
and --vth-cmos is refused (a usage error). `--chain full`, the default, checks all five clocks.
Reads the raw file of benches/rotator/table.sp (vectors ph0p, ph0n, ck0p, ck0n, cip, cin, cqp, cqn, cks,
ck250) and the schedule that benches/rotator/table.sh writes ("code from_s to_s" a line: each code's
settled window; the first 64 must be the codes 0 .. 63 in order, later ones are repeats). For each window,
every rising (and apart every falling) crossing of ck0p - ck0n through 0 V gives a phase: its time less
that of the latest rising crossing of ph0p - ph0n before it; a code's phase is their mean (each taken
within half a period of the window's first). The codes are unwrapped in order: code 0 in [0, period), each
next one moved by whole periods to lie nearest the one before plus period / 64. It writes the table
(`# ` header, then 64 lines `code rise_ps fall_ps`, the format of `rotator_phase_ps` and `rotator_fall_ps`
in the model's parameter file) and the slips file (a line a clock: name, edges, bad periods, shortest and
longest period in ps). Clocks: ck0 (ck0p - ck0n, nominal period P), div2_i and div2_q (cip - cin and
cqp - cqn through 0 V, 2P), cks (through vth-cmos, 2P), ck250 (10P), their rising crossings counted from
--count-from to the end of the run. A bad period is one off its nominal by more than tol x P (100 ps by
default, for every clock), or a gap at either end longer than nominal + tol x P; a clock with no edge is one
bad period. A lost or an extra edge anywhere in the chain moves a period by P or more (div5's by a whole cks
period, 20 % of its own), while a code step moves one by a few ps. clock_runts counts ck0's bad periods,
divider_slips those of the other four. settle_ps is the largest spread of one window's phases (0 when a
window holds one crossing of each sense); repeat_ps is, of the repeated codes, the largest difference from
the table with whole periods taken off.
Limits: the vector names are fixed; a runt that no divider counts and that leaves ck0's periods within
the tolerance is not seen.

## inl: steps and INL of the rotator's table
```
inl TABLE [--period-ps 400] [--codes 64] [--column rise|fall]
-> monotonic_steps, max_step_ps, max_step_code, min_step_ps, dnl_ps, inl_ps, inl_code, inl_signed_ps, span_ps
```
TABLE as rottable writes it: `#` comment lines, then exactly `codes` lines `code rise_ps fall_ps` for the
codes 0 .. codes-1 in order; anything else (a missing, repeated or out-of-order code, a short line, a word
that is not a number, a missing file) is an error. With p[c] the chosen column and T the period, the steps
are s[c] = p[c+1] - p[c] and the wrap s[last] = p[0] + T - p[last]. monotonic_steps counts s > 0 (the
wrap included); max and min step over all of them (max_step_code c: the step from c to c + 1, the last
being the wrap); dnl_ps = largest |s - T / codes|; inl_ps = largest |p[c] - c T / codes - mean| over the
codes, the mean of p[c] - c T / codes taken off (inl_code and inl_signed_ps: where, and its sign).

## pulsefit: pulse response of a transistor run driven by an NRZ stream
```
pulsefit RAW VPOS VNEG --pwl FILE --ui 100e-12 --from T --to T --lead N --taps N [--dt 1e-12] [--fit-raw FILE]
-> pulse_t0_ps  pulse_dt_ps  pulse_mv (array)  dc_mv  pulse_fit_rms_mv  pulse_fit_max_mv  pulse_peak_mv ...
```
Method: the bits come from the far end's PWL (prbspwl's form, each bit read at 0.75 of its interval, +-1
only); for each offset tau of the unit interval (dt steps), v(k ui + tau) = dc + sum_j b_(k-j) h_j(tau) is
solved by linear least squares over every k in the window (normal equations, Cholesky), with one dc for all
offsets; pulse_mv[i] is the response at lead x ui + i dt after a symbol's launch. --fit-raw writes the run
and the fit on the dt grid (ascii raw) for eyewidth. Fails on a level that is not +-1, fewer than
2 x (taps + 1) intervals an offset, or normal equations that are not positive definite.
Limits: with an m-sequence, a product of two shifted bits is a third shifted bit, so a second-order
nonlinearity of the run can show as a small linear tap rather than as residual.

## crossings: zero crossings of two lane runs compared, crossing by crossing
```
crossings A.txt B.txt [--match-ps 30]
-> crossings_a = N   crossings_b = N   unmatched = N   max_abs_dt_ps = X   mean_dt_ps = X   rms_dt_ps = X
```
A design-time comparison of a reference run and a changed one (benches/lane/lane.sp's transient
settings); it gates nothing. Each file is rawdump's output for one differential pair (`time p n` a line),
e.g. `rawdump lane.raw "v(xslice.dbp)" "v(xslice.dbn)" --from 12e-9 --to 32e-9`. The crossings of p - n
through 0 V are `wave::crossings`'s (linear interpolation, as eyewidth). Each crossing of A, in time order,
is paired with the nearest crossing of B of the same direction within --match-ps (the first of two equally
near); a crossing of A with none there, or whose nearest one an earlier crossing of A already took, is
unmatched, and so is every crossing of B left untaken. The three times are over the matched pairs, B - A.
Fails (exit 1) on a missing file, a line that is not three finite numbers (a blank line included), fewer
than two points, times that do not increase, a file with no crossing, or no pair matched; a --match-ps that
is not a plain number or is negative is a usage error (exit 2).

## sampmargin: horizontal sampling margins at the samplers' clock pins (library: margins.hpp)
```
sampmargin RAW --data VECP,VECN --setup S --hold S --from T --to T [--plot N] NAME=CKA,CKB [NAME=CKA,CKB ...]
-> margin_left_ps_NAME = X   margin_right_ps_NAME = X   margin_instants_NAME = N   margin_left_at_ns_NAME = X
   margin_right_at_ns_NAME = X   (each sampler)   margin_left_ps = X   margin_right_ps = X   margin_left_of = NAME
   margin_right_of = NAME   margin_ps = X   data_crossings = N
```
The lane bench's agreement figure (benches/lane/run.sh). Each NAME=CKA,CKB is a sampler whose ckp and ckn
pins are wired to CKA and CKB in that order (circuits/slice.sp: D2 is `d2=v(xslice.ck0n),v(xslice.ck0p)`); it
decides at every rising crossing of CKA - CKB through 0 V. The data is VECP - VECN against 0 V. Both are
`wave::crossings` (linear interpolation), and only crossings in [from, to] are used. At each clock crossing,
left = the crossing - the latest data crossing at or before it - setup, right = the next data crossing after
it - the crossing - hold; each sampler's figure is the worst (smallest) of each over the window, and
margin_left_ps, margin_right_ps are the worst over the samplers given (margin_ps the smaller of the two).
setup and hold are the corner's characterisation (model.params), measured there as the same zero crossings
at the same pins; either may be negative. A clock crossing with no data crossing before it in the window
gives no left margin (it is left out of that side's worst), likewise on the right. Fails (exit 1) on a
missing file or vector, a damaged raw, a sampler with no clock crossing in the window or with no left or
no right margin at all; a sampler that is not NAME=CKA,CKB, one given twice, a --data that is not two
names, or a missing or non-numeric option is a usage error (exit 2).
Limits: the margin is over the window's bits only (a short run: no error-rate figure), with no jitter or
noise beyond what the run holds; a glitch through 0 V counts as a crossing.

## vterm: terminal-voltage check of a unit deck's CMOS nodes
```
vterm RAW NODES VDD
-> vterm_node_max_v = X   vterm_node_min_v = X   vterm_rail_max_v = X   vterm_nodes = N
   # vterm: highest at NODE, lowest at NODE
```
benches/unit/run.sh runs it on the vterm.raw and vterm.nodes that a unit deck writes. RAW must hold one
real plot (the deck's transient; binary or ascii). NODES holds the node names to check, glob patterns
allowed (`*`, `?`, `[...]`, `[!...]`, no escape character), each tried as written and in lower case against
the raw file's names with any `v( )` taken off; the scale is never checked, and a pattern such as `*` takes
the currents too. Over every checked node and time point: the highest and the lowest voltage, and
vterm_rail_max_v = max(highest, VDD - lowest), the largest voltage between a checked node and a rail (a pair
of two checked nodes can see more only while one overshoots and the other undershoots at once, which the
two extremes bound). The comment names the nodes of the two extremes, the first in the raw file's order on
a tie. It judges no device: a node against a rail is no device's terminal voltage (mosv, below, judges
each device against the kit's rating). Fails (exit 1) on a raw file that can't be read, holds more
than one plot or a complex one, a checked node with a value that is not finite, a missing node list, or
no node matched; a VDD that is not a plain number is a usage error (exit 2).

## mosv: each 1.2 V device's terminal voltages against the kit's rating
```
mosv RAW LISTING DEVICES --max VOLTS
-> mosv_limit_v = X   mosv_devices = N   mosv_max_v = X   mosv_vgs_max_v ... mosv_vsb_max_v = X
   mosv_junction_forward_max_v = X   mosv_devices_over = N   mosv_over_ps = X   mosv_run_ps = X
   # mosv: largest |Vxy| at DEVICE (type, d g s b = NODES) at T ns
   # mosv: most time above the rating: DEVICE        (only when a device is above)
```
benches/unit/run.sh runs it on the vterm.raw, vterm.listing (`listing e`: ngspice's expanded netlist) and
vterm.devices that a unit deck writes, with --max the rating that it reads from the kit's sg13_lv model cards
(VGS_MAX = VGD_MAX = VGB_MAX = VDS_MAX = VDB_MAX = VSB_MAX, 1.6 V in this kit). Each device of the kit's
sg13_lv models (the line `n.PATH.nsg13_lv_nmos D G S B PATH:sg13g2_lv_nmos_psp ...` of the listing; pmos and
the _rf cards too; the sg13_hv devices and every other model are left out) whose PATH matches a pattern of
DEVICES (glob, lower case) is judged at every time point: |Vgs|, |Vgd|, |Vgb|, |Vds|, |Vdb|, |Vsb| against the
rating, node 0 as 0 V. Prints the largest of each, the largest of all with its device, pair and time, the
largest forward bias of a drain or source junction (n: Vb - Vd, Vb - Vs; p: Vd - Vb, Vs - Vb; the rating
bounds reverse bias only), how many devices exceed the rating, and the most time that one device spends
above it (summed over the run; a crossing inside a step placed by linear interpolation; two pairs above in
one step count once, the longer). Fails (exit 1) on a raw file that can't be read, holds more than one plot
or a complex one, a listing with no sg13_lv device, a device list that is missing, empty or matches no
device, a judged device's node missing from the raw file, or a value that is not finite; a missing or
non-positive --max is a usage error (exit 2).

## wide_space.py: the kit's wide-line space rules on a drawn layout
```
python3 tools/wide_space.py GDS [GDS ...]        (a Python with the klayout module; make wide-space)
-> per layout and rule: N places, then each place (x, y); last line: wide_space: N places in M layouts
```
Rules M1.e and M1.f (Metal1) and Mn.e and Mn.f (Metal2 to Metal5): the least space beside a line wider than
a width, where the two run side by side over more than a length; space, width and length are read from the
kit's rule file (rule_decks/sg13g2_tech_default.json), never typed in. Method: the kit's deck's own form
(the metal against its part wider than the width, that is the metal sized in and out by half of it, with
the projection over more than the length), unshielded: the deck's form is shielded, and misses a space
between two lines that are both wide (docs/failures/rotator-layout-wide-metal2-space.md). A pair of wide
lines is found from either side: it counts as one place, the centre of the gap, in the top cell's um.
Exit 0 with no place, 1 with any, 2 on an error: no GDS, a missing, unreadable or truncated GDS, a layout
without exactly one top cell, no PDK_ROOT or a rule value missing from the kit's file.
Limits: Metal1 to Metal5 only: TopMetal1 has no such rule, TopMetal2's (TM2.bR) is a recommended one, and
neither drawn block draws TopMetal2. A notch inside one polygon beside its wide part counts as a place too.
