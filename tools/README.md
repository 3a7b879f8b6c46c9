# tools: measurers of ngspice results

C++17, standard library only. `make -C tools` builds `build/tools/eyewidth` and `build/tools/bitcheck`;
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
