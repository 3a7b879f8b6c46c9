#!/usr/bin/env bash
# characterise: the block measurements at one corner that feed the link model; writes OUTDIR/model.params.
#
#   benches/blocks/characterise.sh OUTDIR        (from the project's root; SIGNOFF_HEADER, SIGNOFF_NETLIST and
#                                                SIGNOFF_CORNER set, as signoff sets them for a command bench)
#
# The corner is that of $SIGNOFF_HEADER (kit models, temperature, vdd, vcc); $SIGNOFF_NETLIST must hold the
# leaf blocks rx_term, ctle, cml_buf, rotator, clkbuf, sampler, div2, demux12 and bias. Every figure is from
# the schematic (transistors, with the blocks' estimated wire loads), ngspice 45. Runs, each one thread, in
# folders under OUTDIR, four at a time (four background lanes, so that the longest, the rotator table, sets
# the script's time):
#   lane 1: pulse      benches/blocks/pulse.sp: PRBS7 from the far end through the channel, rx_term, ctle,
#                      cml_buf to the data bus with the eight samplers as its load; fitted by
#                      build/tools/pulsefit (linear least squares at every 1 ps offset of the unit interval)
#           fe_noise   benches/blocks/fe_noise.sp: .noise of the same circuit at v(dbp, dbn)
#   lane 2: clock      benches/blocks/clock.sp at this corner and at the fast and the slow corner: phases to
#                      ck0p - ck0n through rotator 0 at code 0 and clkbuf 0, with their real loads
#           clock_noise benches/blocks/clock_noise.sp: .noise of the clock path at its crossing
#   lane 3: rotator    benches/rotator/table.sh OUTDIR/rotator (the rotator's code-to-phase table)
#   lane 4: sampler    benches/sampler/sampler.sp: setup and hold for a 100 mVppd step (bisection)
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
# CPU, ngspice's user + system seconds (commit e848ba7's decks at slow; `signoff sim` of this script on a
# machine with eight cores shared with other work, load about 8): pulse 160, sampler 348, each clock run 34,
# clock noise 23, front-end noise 3: 635 s at slow, and in all (before the per-run print) 404 s at tt and
# 554 s at fast; the rotator table's own run comes on top. That is above the 3 CPU minutes that these runs
# were to take (8 with the table's 5): the sampler's bisection (25 transients, each with its operating
# point, which needs gmin stepping at slow) and the 29 ns pulse run are most of it.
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
pulse_bits=292          # 29.2 ns of PRBS7; pulse.sp's transient is 29.2 ns
fit_from=3e-9           # the fit's window: 259 unit intervals, two PRBS7 periods and 5
fit_to=28.9e-9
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
tx_rj_ps_rms=0.3        # stated above (the far end's model states no random jitter)

# --- headers of the fast and the slow corner, from this corner's (lib.sh: corner_header)
corner_header "$SIGNOFF_HEADER" fast "$out/header_fast.spice"
corner_header "$SIGNOFF_HEADER" slow "$out/header_slow.spice"

# --- lane 1: pulse response and front-end noise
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
}
# --- lane 2: clock path at three corners, its noise
lane2() {
  deck_prepare "$root/benches/blocks/clock.sp" "$out/clock" "$SIGNOFF_HEADER"
  deck_run "$out/clock"
  deck_prepare "$root/benches/blocks/clock.sp" "$out/clock_fast" "$out/header_fast.spice"
  deck_run "$out/clock_fast"
  deck_prepare "$root/benches/blocks/clock.sp" "$out/clock_slow" "$out/header_slow.spice"
  deck_run "$out/clock_slow"
  deck_prepare "$root/benches/blocks/clock_noise.sp" "$out/clock_noise" "$SIGNOFF_HEADER"
  deck_run "$out/clock_noise"
}
# --- lane 4: the sampler
lane4() {
  deck_prepare "$root/benches/sampler/sampler.sp" "$out/sampler" "$SIGNOFF_HEADER"
  deck_run "$out/sampler" 'measure +tq +when\(WHEN\) : out of interval'
}
( lane1 ) > "$out/lane1.log" 2>&1 & p1=$!
( lane2 ) > "$out/lane2.log" 2>&1 & p2=$!
( lane4 ) > "$out/lane4.log" 2>&1 & p4=$!
# the rotator table runs beside them, a fourth one-thread run (its result is read below)
p3=""
if [ -f "$root/benches/rotator/table.sh" ]; then
  bash "$root/benches/rotator/table.sh" "$out/rotator" > "$out/rotator.log" 2>&1 & p3=$!
fi
s1=0; s2=0; s4=0
wait "$p1" || s1=$?
wait "$p2" || s2=$?
wait "$p4" || s4=$?
[ "$s1" -eq 0 ] || { cat "$out/lane1.log" >&2; die "the pulse or front-end noise run failed"; }
[ "$s2" -eq 0 ] || { cat "$out/lane2.log" >&2; die "a clock-path run failed"; }
[ "$s4" -eq 0 ] || { cat "$out/lane4.log" >&2; die "the sampler run failed"; }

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
F[clock_delay_fast_ps]=$(fig "$out/clock_fast/run.log" clk_delay_ps)
F[clock_delay_slow_ps]=$(fig "$out/clock_slow/run.log" clk_delay_ps)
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
if [ -n "$p3" ]; then
  if wait "$p3"; then
    tbl=$out/rotator/rotator_table.txt
    if rot_phase=$(rotator_column "$tbl" 2) && rot_fall=$(rotator_column "$tbl" 3); then
      F[clock_delay_ps]=${rot_phase%% *}
      D[clock_delay_check_ps]=$(awk -v a="${D[clock_delay_here_ps]}" -v b="${F[clock_delay_ps]}" 'BEGIN { printf "%.4g", a - b }')
      rot_ok=1
    fi
  else
    tail -n 20 "$out/rotator.log" >&2
    echo "characterise: benches/rotator/table.sh failed" >&2
  fi
else
  echo "characterise: benches/rotator/table.sh does not exist: the rotator table (rotator_phase_ps, rotator_fall_ps, clock_delay_ps) is missing" >&2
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
  echo "# elapsed $(( t_end - t_start )) s for the block runs and the rotator table"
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
# ngspice's CPU seconds (user + system) of each run, from deck_run's cpu.txt
cpu_total=0
for r in pulse fe_noise clock clock_fast clock_slow clock_noise sampler; do
  c=$(awk '{ printf "%.1f", $1 + $2 }' "$out/$r/cpu.txt")
  echo "cpu_${r}_s = $c"
  cpu_total=$(awk -v a="$cpu_total" -v b="$c" 'BEGIN { printf "%.1f", a + b }')
done
echo "cpu_blocks_s = $cpu_total"
if [ "$rot_ok" -eq 1 ]; then
  rm -f "$out/model.params.partial"
  write_params > "$out/model.params"
else
  rm -f "$out/model.params"
  { echo "# INCOMPLETE: the rotator table is missing (rotator_phase_ps, rotator_fall_ps, clock_delay_ps); not for use"
    write_params; } > "$out/model.params.partial"
  die "the rotator table is missing: wrote $out/model.params.partial only"
fi
