#!/usr/bin/env bash
# characterise: the block measurements at one corner that feed the link model; writes OUTDIR/model.params.
#
#   benches/blocks/characterise.sh OUTDIR        (from the project's root; SIGNOFF_HEADER, SIGNOFF_NETLIST and
#                                                SIGNOFF_CORNER set, as signoff sets them for a command bench)
#
# The corner is that of $SIGNOFF_HEADER (kit models, temperature, vdd, vcc); $SIGNOFF_NETLIST must hold the
# leaf blocks rx_term, ctle, cml_buf, rotator, clkbuf, sampler, div2, demux12 and bias. Every figure is from
# the schematic (transistors, with the blocks' estimated wire loads), ngspice 45. Runs, each one thread, in
# folders under OUTDIR, two at a time (two background lanes: the rotator table, and the rest, about as long
# at tt):
#   lane 1: pulse      benches/blocks/pulse.sp: PRBS7 from the far end through the channel, rx_term, ctle,
#                      cml_buf to the data bus with the eight samplers as its load; fitted by
#                      build/tools/pulsefit (linear least squares at every 1 ps offset of the unit interval)
#           fe_noise   benches/blocks/fe_noise.sp: .noise of the same circuit at v(dbp, dbn)
#           clock      benches/blocks/clock.sp at this corner and at the fast and the slow corner: phases to
#                      ck0p - ck0n through rotator 0 at code 0 and clkbuf 0, with their real loads (once at
#                      the fast or the slow corner itself, whose header is this corner's)
#           clock_noise benches/blocks/clock_noise.sp: .noise of the clock path at its crossing
#           sampler    benches/sampler/sampler.sp: setup and hold for a 100 mVppd step (bisection; its
#                      first pass, the operating point, by benches/blocks/lib.sh deck_op_nodesets)
#   lane 2: rotator    benches/rotator/table.sh OUTDIR/rotator nochain (the rotator's code-to-phase table:
#                      rotator 0 with its real load, clkbuf, two samplers and div2, without the divider
#                      chain, whose edge counts are bench rotator's)
# The fast and slow headers (OUTDIR/header_fast.spice, OUTDIR/header_slow.spice) are written from
# $SIGNOFF_HEADER by exchanging the kit's corner sections, the .lib lines of cornerMOSlv, cornerMOShv,
# cornerRES, cornerCAP, cornerHBT and cornerDIO, the .temp line and the parameters vdd and vcc, as the limits
# file's corners set them: fast = mos_ff, res/cap/hbt bcs, dio_ff, -40 C, vdd 1.26 V, vcc 2.625 V;
# slow = mos_ss, res/cap/hbt wcs, dio_ss, 105 C, vdd 1.14 V, vcc 2.375 V. Each of those lines must be found
# exactly once, or the script fails.
#
# The parameter file's keys (every one, nothing else; '#' lines are comments):
#   corner, ui_ps, pulse_dt_ps, pulse_t0_ps, pulse_mv, dc_mv, pulse_fit_rms_mv: the pulse fit (pulse_mv[0]
#     at pulse_t0_ps after the start of bit 0 of the far end's PWL, bit k starting at k x 100 ps);
#   rotator_phase_ps, rotator_fall_ps: from the rotator table; clock_delay_ps = rotator_phase_ps[0];
#   clock_delay_fast_ps, clock_delay_slow_ps: clock.sp's rising delay at the fast and the slow corner;
#   phase_origin_ps: clock.sp's rising crossing of ph0p - ph0n at this corner, mod 400 ps (the lane's phases,
#     benches/models/phases.sp with tshift 0, and the far end's PWL both start at t = 0);
#   setup_ps, hold_ps, aperture_ps (= setup + hold): the sampler bench;
#   noise_mv_rms: fe_noise's output noise integrated from 10 MHz to 20 GHz, at the front end's idle operating
#     point (cml_buf balanced, where its small-signal gain is highest: the largest noise it passes);
#   clock_rj_ps_rms: clock_noise's output noise (10 MHz to 20 GHz) over clock.sp's slew at the crossing;
#   tx_rj_ps_rms: the far end's random jitter. benches/models/tx.sp states none (its edges are ideal PWL
#     ramps), so this script states 0.3 ps rms, a typical figure for a 10 Gb/s CML transmitter's random
#     jitter, for the model to assume; it is a stated assumption, not a measurement.
# OUTDIR/model.params is written only when every figure is there; otherwise what was measured goes to
# OUTDIR/model.params.partial (its first line says that it is incomplete) and the script exits 1. Every
# figure is also printed as `name = number` (the arrays are not), with some diagnostics of the fit.
# CPU, ngspice's user + system seconds, printed for each run (cpu_RUN_s), the block runs together
# (cpu_blocks_s), the rotator table (cpu_rotator_table_s, its own cpu_s) and the whole (cpu_total_s). At tt,
# this script run from the root with the environment of a command bench (the extracted rotator among the
# cells; two runs at once on a machine at a load of 7 to 12): before (the script and decks of commit
# 6c96421, its runs started two at a time instead of four: 292 pulse bits, 21 sampler trials each from gmin
# stepping, the table with its divider chain) pulse 67.4, fe_noise
# 1.1, clock 20.0 / 24.7 / 42.9 (this corner / fast / slow), clock_noise 12.4, sampler 101.1: blocks 269.6,
# table 270.9, in all 540.5 s; now (the tree of the commit that brought these sizes, the table nochain)
# pulse 53.0, fe_noise 1.6, clock
# 24.0 / 23.3 / 36.3, clock_noise 14.0, sampler 31.1: blocks 183.3, table 213.0, in all 396.3 s (256 s of
# wall time). Every figure of model.params was the same but for the pulse fit's (pulse_mv within 0.36 mV of
# the 292-bit fit at every sample, 0.057 mV rms; peak 267.968 against 267.989 mV; dc -0.0822 against
# -0.0813 mV; residual 2.617 against 2.482 mV rms, the repeated rows no longer counted twice; the fit's eye
# 0.9597 against 0.9604 UI, the run's 0.9545 both) and the table's (within 0.0073 ps rising and 0.0027 ps
# falling at every code; clock_delay_ps 49.2222 against 49.2229 ps). The bar set for this comparison, at tt:
# pulse_mv within 0.5 mV at every sample and its peak within 0.1 mV, the fit's eye within 0.005 UI, the
# table within 0.05 ps, every other figure the same to its printed digits (the sampler's within one 0.25 ps
# step of its search). The same two runs at fast: before pulse 95.2, fe_noise 0.7, clock 28.4 / 24.8 / 40.2,
# clock_noise 14.6, sampler 141.2: blocks 345.1, table 492.1, in all 837.2 s; now pulse 63.3, fe_noise 0.8,
# clock 28.5 (the fast corner's own, run once) / 38.5, clock_noise 12.3, sampler 38.4: blocks 181.8, table
# 321.2, in all 503.0 s (359 s of wall time, the table's lane the longer). Every figure the same but the
# pulse fit's and the table's (within 0.005 ps); the pulse fit missed the bar above at one place: pulse_mv
# within 0.70 mV at every sample (the largest 5.3 UI after the main cursor, 0.76 against 0.06 mV, where the
# taps hold the limiting buffer's crossing terms), the peak 244.332 against 244.348 mV, dc -0.126 against
# -0.114 mV, the residual 3.590 against 3.382 mV rms, the fit's eye 0.9560 against 0.9558 UI (the run's
# 0.9470 against 0.9469). On the tree of commit 903b37e (the bias block's iref from its bench model, which
# moves every figure a little), `signoff sim signoff/periodlock.toml model --corner tt` ran this script in
# 223 s: pulse 59.7, fe_noise 4.1, clock 19.0 / 54.1 / 35.2, clock_noise 12.1, sampler 35.4: blocks 219.6,
# table 196.7, in all 416.3 s; at slow (--corner slow) in 422 s: pulse 65.6, fe_noise 1.8, clock 32.4 (the
# slow corner's own, run once) / 54.8, clock_noise 11.9, sampler 254.3: blocks 420.8, table 250.6, in all
# 671.4 s; at fast it stopped in the sampler's first pass (docs/failures/sampler-deck-fast-operating-point.md).
# On the tree of commit ef24f24 (the iref model's clamp diode, the table's Markowitz pivots), --corner fast,
# in 245 s: pulse 53.5, fe_noise 1.2, clock 41.6 (the fast corner's own, run once) / 36.1, clock_noise 11.9,
# sampler 36.2: blocks 180.5, table 241.7, in all 422.2 s; --corner tt, in 210 s: pulse 49.6, fe_noise 1.5,
# clock 18.4 / 46.6 / 34.0, clock_noise 11.8, sampler 33.9: blocks 195.8, table 202.5, in all 398.3 s.
# Exit status: 0 when every run and figure is there; 1 when any run fails, reports an error or a figure is
# missing (a missing benches/rotator/table.sh included); 2 on a usage error.
set -euo pipefail
out=${1:?usage: benches/blocks/characterise.sh OUTDIR}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$PWD
[ -f "$root/benches/blocks/lib.sh" ] || { echo "characterise: run from the project's root" >&2; exit 2; }
. "$root/benches/blocks/lib.sh"
tools=$root/build/tools
for t in pulsefit prbspwl eyewidth; do [ -x "$tools/$t" ] || die "$tools/$t is missing: run 'make tools' first"; done
for c in rx_term ctle cml_buf rotator clkbuf sampler div2 demux12 bias; do
  grep -qi "^\.subckt $c " "$SIGNOFF_NETLIST" || die "$SIGNOFF_NETLIST holds no subcircuit $c"
done
mkdir -p "$out"
out=$(cd "$out" && pwd)
t_start=$(date +%s)

# Run sizes, by count.
ui_ps=100
pulse_bits=189          # 18.9 ns of PRBS7; pulse.sp's transient is 18.9 ns
fit_from=3e-9           # the fit's window: 156 unit intervals (bits 30 to 185), see below
fit_to=18.6e-9
lead_ui=10              # pulse_mv[0] at 10 UI (1.0 ns) after the launch: the channel's delay is 1.22 ns
taps=50                 # 50 UI (5.0 ns) of response: the main cursor at 1.3 ns and 4.7 ns of tail
# Why 50 UI (a trial of pulse.sp at tt, before this script ran it): the response is the limited bus swing
# (peak about 268 mV, the cml_buf's 270 mV a side) with under 1 mV one and two UIs after the peak; the linear
# tail of channel and CTLE is a few mV at most beyond that and only at the crossing phase. Fitted with
# 20 / 30 / 40 / 50 / 60 taps the residual was 4.3 / 3.8 / 3.7 / 2.5 / 2.4 mV rms and the fit's eye 0.974 /
# 0.969 / 0.969 / 0.961 / 0.961 UI against the run's 0.955 UI. The taps beyond the channel's tail hold the
# limiting buffer's data-dependent crossing shifts: with PRBS7, a product of two shifted bits is a third
# shifted bit of the same m-sequence, so a nonlinear term of the run shows as a small linear tap (a few mV,
# at the crossing phase). Kept, they make the model's eye closer to the run's (and PRBS31 in the model
# turns them into a little more ISI than the transistors have, the cautious side).
# Why 189 bits (since the 50-tap choice above, made on a run of 292 bits, 259 fitted unit intervals): the fit's
# rows are the unit intervals k = 30 .. 185, and each row holds the far end's bits k - 59 .. k - 10 (lead 10,
# 50 taps). From k = 59 on these are whole windows of the PRBS7 period (127 bits, bits before 0 being 0 V,
# the far end idle, in the run as in the fit), and rows 59 .. 185 hold every one of its 127 windows once; a
# later row repeats one (the 292-bit run counted rows 59 .. 161 twice), so the shorter run drops repeats, not
# patterns. Rows 30 .. 58 are the start from the idle far end. The comparison of the two is in the header.
tx_rj_ps_rms=0.3        # stated above (the far end's model states no random jitter)

# --- headers of the fast and the slow corner, from this corner's (lib.sh: corner_header)
corner_header "$SIGNOFF_HEADER" fast "$out/header_fast.spice"
corner_header "$SIGNOFF_HEADER" slow "$out/header_slow.spice"

# The clock runs at the fast and the slow corner: at the fast (slow) corner itself its header is this
# corner's (every line but the first, corner_header's comment), so clock.sp runs once there and gives both
# figures.
clock_fast_dir=$out/clock_fast; clock_slow_dir=$out/clock_slow
cmp -s <(tail -n +2 "$SIGNOFF_HEADER") <(tail -n +2 "$out/header_fast.spice") && clock_fast_dir=$out/clock
cmp -s <(tail -n +2 "$SIGNOFF_HEADER") <(tail -n +2 "$out/header_slow.spice") && clock_slow_dir=$out/clock

# --- lane 1: pulse response, front-end noise, the clock path's delays, the sampler
lane1() {
  local d=$out/pulse
  mkdir -p "$d"
  "$tools/prbspwl" --prbs 7 --bits "$pulse_bits" --ui "${ui_ps}e-12" --ramp 50e-12 > "$d/din.pwl"
  { echo "* the far end's PWL: PRBS7, $pulse_bits bits (tools/prbspwl, written by benches/blocks/characterise.sh)"
    echo "Vdin din 0 PWL("; sed 's/^/+ /' "$d/din.pwl"; echo "+ )"; } > "$d/pulse_din.inc"
  deck_prepare "$root/benches/blocks/pulse.sp" "$d" "$SIGNOFF_HEADER"
  deck_run "$d"
  "$tools/pulsefit" "$d/pulse.raw" "v(dbp)" "v(dbn)" --pwl "$d/din.pwl" --ui "${ui_ps}e-12" \
    --from "$fit_from" --to "$fit_to" --lead "$lead_ui" --taps "$taps" --fit-raw "$d/fit.raw" > "$d/fit.txt" \
    || die "pulsefit failed"
  # the eye at the data bus (0 V threshold) of the transistor run and of its linear fit, over the fit's window
  "$tools/eyewidth" "$d/pulse.raw" "v(dbp)" "v(dbn)" --ui "${ui_ps}e-12" --from "$fit_from" --to "$fit_to" > "$d/eye_sim.txt" \
    || die "eyewidth failed on the run"
  "$tools/eyewidth" "$d/fit.raw" "v(fit)" 0 --ui "${ui_ps}e-12" --from "$fit_from" --to "$fit_to" > "$d/eye_fit.txt" \
    || die "eyewidth failed on the fit"
  deck_prepare "$root/benches/blocks/fe_noise.sp" "$out/fe_noise" "$SIGNOFF_HEADER"
  deck_run "$out/fe_noise"
  deck_prepare "$root/benches/blocks/clock.sp" "$out/clock" "$SIGNOFF_HEADER"
  deck_run "$out/clock"
  if [ "$clock_fast_dir" = "$out/clock_fast" ]; then
    deck_prepare "$root/benches/blocks/clock.sp" "$out/clock_fast" "$out/header_fast.spice"
    deck_run "$out/clock_fast"
  fi
  if [ "$clock_slow_dir" = "$out/clock_slow" ]; then
    deck_prepare "$root/benches/blocks/clock.sp" "$out/clock_slow" "$out/header_slow.spice"
    deck_run "$out/clock_slow"
  fi
  deck_prepare "$root/benches/blocks/clock_noise.sp" "$out/clock_noise" "$SIGNOFF_HEADER"
  deck_run "$out/clock_noise"
  deck_prepare "$root/benches/sampler/sampler.sp" "$out/sampler" "$SIGNOFF_HEADER"
  deck_op_nodesets "$out/sampler"
  deck_run "$out/sampler" 'measure +tq +when\(WHEN\) : out of interval'
}
# --- lane 2: the rotator table (its result is read below, after the other figures)
p2=""
if [ -f "$root/benches/rotator/table.sh" ]; then
  bash "$root/benches/rotator/table.sh" "$out/rotator" nochain > "$out/rotator.log" 2>&1 & p2=$!
fi
( lane1 ) > "$out/lane1.log" 2>&1 & p1=$!
s1=0
wait "$p1" || s1=$?
rot_status=missing
if [ -n "$p2" ]; then rot_status=0; wait "$p2" || rot_status=$?; fi
[ "$s1" -eq 0 ] || { cat "$out/lane1.log" >&2; die "a run of lane 1 (pulse, front-end noise, clock path, sampler) failed"; }

# --- the figures
declare -A F
F[pulse_t0_ps]=$(fig "$out/pulse/fit.txt" pulse_t0_ps)
F[pulse_dt_ps]=$(fig "$out/pulse/fit.txt" pulse_dt_ps)
F[dc_mv]=$(fig "$out/pulse/fit.txt" dc_mv)
F[pulse_fit_rms_mv]=$(fig "$out/pulse/fit.txt" pulse_fit_rms_mv)
pulse_mv=$(sed -n 's/^pulse_mv = //p' "$out/pulse/fit.txt")
[ "$(wc -w <<< "$pulse_mv")" -eq $(( taps * ui_ps )) ] || die "pulse_mv does not hold $(( taps * ui_ps )) values"
declare -A D
for k in pulse_fit_max_mv pulse_peak_mv pulse_peak_ps pulse_pre1_mv pulse_post1_mv pulse_post2_mv \
         pulse_first_ui_max_mv pulse_last_ui_max_mv fit_rows fit_rms_best_mv fit_rms_best_ps fit_rms_worst_mv \
         fit_rms_worst_ps; do
  D[$k]=$(fig "$out/pulse/fit.txt" "$k")
done
D[pulse_eye_run_ui]=$(fig "$out/pulse/eye_sim.txt" eye_width_ui)
D[pulse_eye_fit_ui]=$(fig "$out/pulse/eye_fit.txt" eye_width_ui)
fe_uv=$(fig "$out/fe_noise/run.log" fe_noise_uv_rms)
D[fe_noise_nv_1ghz]=$(fig "$out/fe_noise/run.log" fe_noise_nv_1ghz)
F[noise_mv_rms]=$(awk -v u="$fe_uv" 'BEGIN { printf "%.6g", u / 1000 }')
D[clock_delay_here_ps]=$(fig "$out/clock/run.log" clk_delay_ps)
D[clock_fall_here_ps]=$(fig "$out/clock/run.log" clk_fall_ps)
D[clock_settle_ps]=$(awk -v a="$(fig "$out/clock/run.log" clk_delay_ps)" -v b="$(fig "$out/clock/run.log" clk_delay1_ps)" \
  'BEGIN { printf "%.4g", a - b }')
F[clock_delay_fast_ps]=$(fig "$clock_fast_dir/run.log" clk_delay_ps)
F[clock_delay_slow_ps]=$(fig "$clock_slow_dir/run.log" clk_delay_ps)
slew=$(fig "$out/clock/run.log" clk_slew_v_per_ps)
D[clock_slew_mv_per_ps]=$(awk -v s="$slew" 'BEGIN { printf "%.4g", s * 1000 }')
ph0=$(fig "$out/clock/run.log" ph0_rise_ps)
F[phase_origin_ps]=$(awk -v t="$ph0" 'BEGIN { x = t - 400 * int(t / 400); printf "%.4f", x }')
cross=$(fig "$out/clock_noise/run.log" clk_cross_v)
awk -v c="$cross" 'BEGIN { exit !(c < 0.005 && c > -0.005) }' || die "clock_noise: the clock path is not balanced (ck0p - ck0n = $cross V)"
cn_uv=$(fig "$out/clock_noise/run.log" clk_noise_uv_rms)
D[clock_noise_uv_rms]=$cn_uv
F[clock_rj_ps_rms]=$(awk -v u="$cn_uv" -v s="$slew" 'BEGIN { printf "%.4g", u * 1e-6 / s }')
F[tx_rj_ps_rms]=$tx_rj_ps_rms
[ "$(fig "$out/sampler/run.log" sampler_search_ok)" = 1 ] || die "sampler: a search's bracket did not hold"
F[setup_ps]=$(fig "$out/sampler/run.log" setup_ps)
F[hold_ps]=$(fig "$out/sampler/run.log" hold_ps)
F[aperture_ps]=$(fig "$out/sampler/run.log" setup_hold_ps)
D[tcq_ref_ps]=$(fig "$out/sampler/run.log" tcq_ref_ps)

# --- the rotator table (benches/rotator/table.sh; its failure or absence fails this script, after the rest
# is written to model.params.partial)
rot_ok=0
rot_phase=""; rot_fall=""
if [ "$rot_status" = missing ]; then
  echo "characterise: benches/rotator/table.sh does not exist: the rotator table (rotator_phase_ps, rotator_fall_ps, clock_delay_ps) is missing" >&2
elif [ "$rot_status" = 0 ]; then
  tbl=$out/rotator/rotator_table.txt
  if rot_phase=$(rotator_column "$tbl" 2) && rot_fall=$(rotator_column "$tbl" 3); then
    F[clock_delay_ps]=${rot_phase%% *}
    D[clock_delay_check_ps]=$(awk -v a="${D[clock_delay_here_ps]}" -v b="${F[clock_delay_ps]}" 'BEGIN { printf "%.4g", a - b }')
    rot_ok=1
  fi
else
  tail -n 20 "$out/rotator.log" >&2
  echo "characterise: benches/rotator/table.sh failed (status $rot_status)" >&2
fi

# --- the parameter file
commit=$(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo "unknown")
if [ -n "$(git -C "$root" status --porcelain -- benches tools circuits 2>/dev/null)" ]; then commit="$commit plus uncommitted changes"; fi
t_end=$(date +%s)
write_params() {
  echo "# periodlock link-model parameters, corner $SIGNOFF_CORNER (schematic, ngspice 45)"
  echo "# written by benches/blocks/characterise.sh at commit $commit, $(date -u +%Y-%m-%dT%H:%MZ),"
  echo "# from the header $SIGNOFF_HEADER"
  echo "# pulse: PRBS7 transistor run of $pulse_bits bits, fit over ${D[fit_rows]} unit intervals an offset, $taps UI span;"
  echo "#   peak ${D[pulse_peak_mv]} mV at ${D[pulse_peak_ps]} ps, one UI before/after ${D[pulse_pre1_mv]}/${D[pulse_post1_mv]} mV,"
  echo "#   largest |residual| ${D[pulse_fit_max_mv]} mV; first/last UI of the span at most ${D[pulse_first_ui_max_mv]}/${D[pulse_last_ui_max_mv]} mV;"
  echo "#   eye at the data bus over the fit's window: ${D[pulse_eye_run_ui]} UI (transistor run), ${D[pulse_eye_fit_ui]} UI (the fit)"
  echo "#   residual by offset in the unit interval (ps after the far end's bit start, mod 100): least"
  echo "#   ${D[fit_rms_best_mv]} mV rms at ${D[fit_rms_best_ps]} ps, largest ${D[fit_rms_worst_mv]} mV rms at ${D[fit_rms_worst_ps]} ps (the crossings)"
  echo "# noise: front end ${fe_uv} uV rms (10 MHz to 20 GHz); clock path ${cn_uv} uV rms over ${D[clock_slew_mv_per_ps]} mV/ps"
  echo "# tx_rj_ps_rms: stated (benches/models/tx.sp states none), see benches/blocks/characterise.sh"
  echo "# clock.sp at this corner: rising ${D[clock_delay_here_ps]} ps, falling ${D[clock_fall_here_ps]} ps (code 0)"
  echo "# elapsed $(( t_end - t_start )) s for the block runs and the rotator table; ngspice's CPU (user + system):"
  echo "#   block runs $cpu_blocks s, rotator table ${cpu_table:-(missing)} s"
  echo "corner = $SIGNOFF_CORNER"
  echo "ui_ps = $ui_ps"
  echo "pulse_dt_ps = ${F[pulse_dt_ps]}"
  echo "pulse_t0_ps = ${F[pulse_t0_ps]}"
  echo "pulse_mv = $pulse_mv"
  echo "dc_mv = ${F[dc_mv]}"
  echo "pulse_fit_rms_mv = ${F[pulse_fit_rms_mv]}"
  if [ "$rot_ok" -eq 1 ]; then
    echo "rotator_phase_ps = $rot_phase"
    echo "rotator_fall_ps = $rot_fall"
    echo "clock_delay_ps = ${F[clock_delay_ps]}"
  fi
  echo "phase_origin_ps = ${F[phase_origin_ps]}"
  echo "clock_delay_fast_ps = ${F[clock_delay_fast_ps]}"
  echo "clock_delay_slow_ps = ${F[clock_delay_slow_ps]}"
  echo "setup_ps = ${F[setup_ps]}"
  echo "hold_ps = ${F[hold_ps]}"
  echo "aperture_ps = ${F[aperture_ps]}"
  echo "noise_mv_rms = ${F[noise_mv_rms]}"
  echo "clock_rj_ps_rms = ${F[clock_rj_ps_rms]}"
  echo "tx_rj_ps_rms = ${F[tx_rj_ps_rms]}"
}
for k in "${!F[@]}"; do echo "$k = ${F[$k]}"; done | sort
for k in "${!D[@]}"; do echo "$k = ${D[$k]}"; done | sort
echo "characterise_seconds = $(( t_end - t_start ))"
# ngspice's CPU seconds (user + system) of each run: deck_run's cpu.txt (and the sampler's first pass,
# cpu_op.txt), the table's own cpu_s; a clock run that the fast or the slow corner shares with this corner's
# is counted once (cpu_clock_fast_s or cpu_clock_slow_s is then 0)
cpu_of() { awk '{ s += $1 + $2 } END { printf "%.1f", s }' "$@"; }
cpu_blocks=0
for r in pulse fe_noise clock clock_fast clock_slow clock_noise sampler; do
  files=()
  for f in "$out/$r/cpu_op.txt" "$out/$r/cpu.txt"; do [ -f "$f" ] && files+=("$f"); done
  if [ "${#files[@]}" -gt 0 ]; then c=$(cpu_of "${files[@]}")
  elif { [ "$r" = clock_fast ] && [ "$clock_fast_dir" = "$out/clock" ]; } || { [ "$r" = clock_slow ] && [ "$clock_slow_dir" = "$out/clock" ]; }; then c=0.0
  else die "no CPU time of the run $r"; fi
  echo "cpu_${r}_s = $c"
  cpu_blocks=$(awk -v a="$cpu_blocks" -v b="$c" 'BEGIN { printf "%.1f", a + b }')
done
echo "cpu_blocks_s = $cpu_blocks"
if [ "$rot_ok" -eq 1 ]; then
  cpu_table=$(fig "$out/rotator.log" cpu_s)
  echo "cpu_rotator_table_s = $cpu_table"
  echo "cpu_total_s = $(awk -v a="$cpu_blocks" -v b="$cpu_table" 'BEGIN { printf "%.1f", a + b }')"
fi
if [ "$rot_ok" -eq 1 ]; then
  rm -f "$out/model.params.partial"
  write_params > "$out/model.params"
else
  rm -f "$out/model.params"
  { echo "# INCOMPLETE: the rotator table is missing (rotator_phase_ps, rotator_fall_ps, clock_delay_ps); not for use"
    write_params; } > "$out/model.params.partial"
  die "the rotator table is missing: wrote $out/model.params.partial only"
fi
