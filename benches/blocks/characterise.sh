#!/usr/bin/env bash
# characterise: the block measurements at one corner that feed the link model; writes OUTDIR/model_CH.params
# for each channel named (and OUTDIR/model.params, equal to model_7db.params, when 7db is among them).
#
#   benches/blocks/characterise.sh OUTDIR        (from the project's root; SIGNOFF_HEADER, SIGNOFF_NETLIST and
#                                                SIGNOFF_CORNER set, as signoff sets them for a command bench;
#                                                CHANNELS: words of 3db 7db 16db, default "7db";
#                                                CHARACTERISE_WORKERS: runs at once, default 2)
#
# The corner is that of $SIGNOFF_HEADER (kit models, temperature, vdd, vcc); $SIGNOFF_NETLIST must hold the
# leaf blocks rx_term, ctle (with this cut's ports: inp inn outp outn pk1 pk2 pk3 vb vcc vdd vss), cml_buf,
# rotator, clkbuf, sampler, div2, demux12 and bias. Every figure is from the schematic (transistors, with the
# blocks' estimated wire loads), ngspice 45. The channels (bench models, benches/models/): 3db channel_3db.sp,
# 7db channel.sp (the specification's channel_loss), 16db channel_16db.sp.
# Runs, each one thread, in folders under OUTDIR, two at a time (a queue of jobs taken by two workers, the
# longest first: the rotator table, the clock-side runs, then one job for each channel and CTLE setting):
#   for each channel CH named and each CTLE setting k = 0 .. 3 (pk1 .. pk_k tied to vddl, the others to vss,
#   each through 1 kohm, as a CMOS driver holding them), in OUTDIR/pulse_CH_sK and OUTDIR/fe_noise_CH_sK:
#     pulse      benches/blocks/pulse.sp: PRBS7 from the far end through the channel, rx_term, ctle,
#                cml_buf to the data bus with the eight samplers as its load (largest step 4 ps; after a
#                "Timestep too small" stop the run is made again whole at 3 ps, then 2 ps: the step and the
#                attempt are printed, pulse_step_ps_CH_sK, pulse_attempts_CH_sK, and written in the file's
#                comments; docs/failures/characterisation-pulse-qref-stop.md); fitted by build/tools/pulsefit
#                (linear least squares at every 1 ps offset of the unit interval); the eye at the data bus
#                (0 V threshold) of the run and of its fit, over the fit's window (build/tools/eyewidth)
#     fe_noise   benches/blocks/fe_noise.sp: .noise of the same circuit at v(dbp, dbn)
#   once (not moved by the channel or the CTLE's setting):
#     clock      benches/blocks/clock.sp at this corner and at the fast and the slow corner: phases to
#                ck0p - ck0n through rotator 0 at code 0 and clkbuf 0, with their real loads (once at
#                the fast or the slow corner itself, whose header is this corner's)
#     clock_noise benches/blocks/clock_noise.sp: .noise of the clock path at its crossing
#     sampler    benches/sampler/sampler.sp: setup and hold for a 100 mVppd step (bisection; its
#                first pass, the operating point, by benches/blocks/lib.sh deck_op_nodesets)
#     rotator    benches/rotator/table.sh OUTDIR/rotator nochain (the rotator's code-to-phase table:
#                rotator 0 with its real load, clkbuf, two samplers and div2, without the divider
#                chain, whose edge counts are bench rotator's)
# The fast and slow headers (OUTDIR/header_fast.spice, OUTDIR/header_slow.spice) are written from
# $SIGNOFF_HEADER by exchanging the kit's corner sections, the .lib lines of cornerMOSlv, cornerMOShv,
# cornerRES, cornerCAP, cornerHBT and cornerDIO, the .temp line and the parameters vdd and vcc, as the limits
# file's corners set them: fast = mos_ff, res/cap/hbt bcs, dio_ff, -40 C, vdd 1.26 V, vcc 2.625 V;
# slow = mos_ss, res/cap/hbt wcs, dio_ss, 105 C, vdd 1.14 V, vcc 2.375 V. Each of those lines must be found
# exactly once, or the script fails.
#
# Each parameter file's keys (every one, nothing else; '#' lines are comments):
#   corner; channel (3db, 7db or 16db); ui_ps; ctle_settings = 4;
#   pulse_dt_ps, pulse_t0_ps: the pulse fit's grid, the same for every setting (pulse_mv_sK[0] at pulse_t0_ps
#     after the start of bit 0 of the far end's PWL, bit k starting at k x 100 ps);
#   for each setting K = 0 .. 3: pulse_mv_sK, dc_mv_sK, pulse_fit_rms_mv_sK (the pulse fit at that setting),
#     noise_mv_rms_sK (fe_noise at that setting: the output noise integrated from 10 MHz to 20 GHz, at the
#     front end's idle operating point, cml_buf balanced, where its small-signal gain is highest: the largest
#     noise it passes);
#   rotator_phase_ps, rotator_fall_ps: from the rotator table; clock_delay_ps = rotator_phase_ps[0];
#   clock_delay_fast_ps, clock_delay_slow_ps: clock.sp's rising delay at the fast and the slow corner;
#   phase_origin_ps: clock.sp's rising crossing of ph0p - ph0n at this corner, mod 400 ps (the lane's phases,
#     benches/models/phases.sp with tshift 0, and the far end's PWL both start at t = 0);
#   setup_ps, hold_ps, aperture_ps (= setup + hold): the sampler bench;
#   clock_rj_ps_rms: clock_noise's output noise (10 MHz to 20 GHz) over clock.sp's slew at the crossing;
#   tx_rj_ps_rms: the far end's random jitter. benches/models/tx.sp states none (its edges are ideal PWL
#     ramps), so this script states 0.3 ps rms, a typical figure for a 10 Gb/s CML transmitter's random
#     jitter, for the model to assume; it is a stated assumption, not a measurement.
#   The figures after rotator_phase_ps are measured once and written alike into every channel's file.
# The parameter files are written only when every figure is there; otherwise what was measured goes to
# OUTDIR/model_CH.params.partial (its first line says that it is incomplete) and the script exits 1. Every
# figure is also printed as `name = number` (the arrays are not): the pulse's and the noise's with the suffix
# _CH_sK (pulse_peak_mv_16db_s3, noise_mv_rms_7db_s2, ...), with some diagnostics of the fit.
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
# missing (a missing benches/rotator/table.sh included); 2 on a usage error (CHANNELS set but naming no channel,
# with a word that names none, or with one named twice; CHARACTERISE_WORKERS not 1 to 9).
set -euo pipefail
out=${1:?usage: benches/blocks/characterise.sh OUTDIR}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$PWD
[ -f "$root/benches/blocks/lib.sh" ] || { echo "characterise: run from the project's root" >&2; exit 2; }
. "$root/benches/blocks/lib.sh"

# The channels: model file, subcircuit, the fit's lead (pulse_mv_sK[0] at lead x ui after the launch, a few
# UI before the main cursor: the channel's delay, 0.49 / 1.21 / 2.81 ns at 5 GHz, plus about 0.1 ns of
# front end) and span in UI (taps). Why these spans: see "Run sizes" below.
declare -A ch_file=([3db]=channel_3db.sp [7db]=channel.sp [16db]=channel_16db.sp)
declare -A ch_subckt=([3db]=channel_3db [7db]=channel [16db]=channel_16db)
declare -A ch_lead=([3db]=3 [7db]=10 [16db]=27)
declare -A ch_taps=([3db]=50 [7db]=50 [16db]=50)
chans=()
for c in ${CHANNELS:-7db}; do
  [ -n "${ch_file[$c]:-}" ] || { echo "characterise: CHANNELS: '$c' names no channel (words of 3db 7db 16db)" >&2; exit 2; }
  for d in "${chans[@]}"; do [ "$d" != "$c" ] || { echo "characterise: CHANNELS: '$c' named twice" >&2; exit 2; }; done
  chans+=("$c")
done
[ "${#chans[@]}" -ge 1 ] || { echo "characterise: CHANNELS names no channel (words of 3db 7db 16db)" >&2; exit 2; }
settings=(0 1 2 3)      # the CTLE's settings: setting s has pk1 .. pk_s high (docs/interfaces.md)
workers=${CHARACTERISE_WORKERS:-2}   # at most this many runs at once (no figure depends on it)
case $workers in [1-9]) ;; *) echo "characterise: CHARACTERISE_WORKERS must be 1 to 9" >&2; exit 2 ;; esac

tools=$root/build/tools
for t in pulsefit prbspwl eyewidth; do [ -x "$tools/$t" ] || die "$tools/$t is missing: run 'make tools' first"; done
for c in rx_term ctle cml_buf rotator clkbuf sampler div2 demux12 bias; do
  grep -qi "^\.subckt $c " "$SIGNOFF_NETLIST" || die "$SIGNOFF_NETLIST holds no subcircuit $c"
done
grep -qiE '^\.subckt ctle inp inn outp outn pk1 pk2 pk3 vb vcc vdd vss *$' "$SIGNOFF_NETLIST" \
  || die "$SIGNOFF_NETLIST: the ctle's ports are not 'inp inn outp outn pk1 pk2 pk3 vb vcc vdd vss'"
for c in "${chans[@]}"; do
  grep -qi "^\.subckt ${ch_subckt[$c]} " "$root/benches/models/${ch_file[$c]}" \
    || die "benches/models/${ch_file[$c]} holds no subcircuit ${ch_subckt[$c]}"
done
mkdir -p "$out"
out=$(cd "$out" && pwd)
t_start=$(date +%s)

# Run sizes, by count.
ui_ps=100
fit_from=3e-9           # the fit's window starts at 3 ns (bit 30) on every channel and ends at bit last_row:
# last_row = lead + taps - 1 + 126, so that the rows from lead + taps - 1 on hold each of the 127 windows of
# the PRBS7 period once (see below); the run is last_row + 4 bits long: on the 7 dB channel 189 bits
# (18.9 ns; the fit over 3.0 to 18.6 ns, 156 unit intervals), on the 3 dB one 182 bits, on the 16 dB one
# 206 bits.
# Why 50 UI on the 7 dB channel (a trial of pulse.sp at tt, before this script ran it): the response is the limited bus swing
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
# The 3 dB and the 16 dB channel (this cut) keep the 50 UI span, each with its own lead. On the 16 dB
# channel, trials of pulse.sp at tt (280 bits, the fit over 3.0 to 27.5 ns, 245 unit intervals an offset;
# with a stand-in CTLE of this cut's ports, three switched emitter capacitors, before the CTLE of this cut
# was there: its figures are the stand-in's, and the span is to be checked again on the real CTLE), fitted
# with 50 / 60 / 80 taps from lead 27: at the most peaking (setting 3, the eye open) the residual was 6.1 /
# 6.0 / 5.1 mV rms and the fit's eye 0.923 / 0.924 / 0.920 UI against the run's 0.900 UI, the last UI of the
# span at most 0.23 mV against the 265 mV peak; at the least (setting 0, the eye nearly closed: 0.106 UI in
# the run) the residual was 62 / 61 / 39 mV rms (the limiting buffer's crossing terms) and the fit's eye
# 0.076 / 0.091 / 0.112 UI, the last UI 3.8 / 2.0 / 0.85 mV against a 220 mV peak. The drop at 80 taps is
# the fit absorbing the nonlinearity of the 127-bit period's patterns (80 taps of a 127-periodic stream fit
# most of any response), not a longer linear tail: more taps buy no truer tail at setting 0, and at the
# setting where the eye opens 50 are enough. So 50 UI on every channel: bits 189 (7 dB), 182 (3 dB), 206
# (16 dB).
tx_rj_ps_rms=0.3        # stated above (the far end's model states no random jitter)
pulse_bits() { echo $(( ch_lead[$1] + ch_taps[$1] - 1 + 126 + 4 )); }
fit_to() { awk -v r=$(( ch_lead[$1] + ch_taps[$1] - 1 + 126 + 1 )) -v u="$ui_ps" 'BEGIN { printf "%.6g", r * u * 1e-12 }'; }

# --- headers of the fast and the slow corner, from this corner's (lib.sh: corner_header)
corner_header "$SIGNOFF_HEADER" fast "$out/header_fast.spice"
corner_header "$SIGNOFF_HEADER" slow "$out/header_slow.spice"

# The clock runs at the fast and the slow corner: at the fast (slow) corner itself its header is this
# corner's (every line but the first, corner_header's comment), so clock.sp runs once there and gives both
# figures.
clock_fast_dir=$out/clock_fast; clock_slow_dir=$out/clock_slow
cmp -s <(tail -n +2 "$SIGNOFF_HEADER") <(tail -n +2 "$out/header_fast.spice") && clock_fast_dir=$out/clock
cmp -s <(tail -n +2 "$SIGNOFF_HEADER") <(tail -n +2 "$out/header_slow.spice") && clock_slow_dir=$out/clock

# frontend_setup.inc of a run (benches/blocks/frontend.inc): $1 folder, $2 channel, $3 setting (the lines
# by lib.sh's ctle_lines)
frontend_setup() {
  local d=$1 c=$2 k=$3
  { echo "* channel $c and CTLE setting $k (written by benches/blocks/characterise.sh)"
    echo ".include $root/benches/models/${ch_file[$c]}"
    echo "Xch txp txn padp padn 0 ${ch_subckt[$c]}"
    ctle_lines "$k"; } > "$d/frontend_setup.inc"
}

# --- the jobs
# one channel at one setting: the pulse run, its fit and eyes, then the front end's noise
job_frontend() {
  local c=$1 k=$2 d=$out/pulse_$1_s$2 dn=$out/fe_noise_$1_s$2 bits to
  bits=$(pulse_bits "$c"); to=$(fit_to "$c")
  mkdir -p "$d" "$dn"
  "$tools/prbspwl" --prbs 7 --bits "$bits" --ui "${ui_ps}e-12" --ramp 50e-12 > "$d/din.pwl"
  { echo "* the far end's PWL: PRBS7, $bits bits (tools/prbspwl, written by benches/blocks/characterise.sh)"
    echo "Vdin din 0 PWL("; sed 's/^/+ /' "$d/din.pwl"; echo "+ )"; } > "$d/pulse_din.inc"
  frontend_setup "$d" "$c" "$k"
  # the largest step: 4 ps, and on a "Timestep too small" stop 3 ps, then 2 ps (each attempt a whole run;
  # docs/failures/characterisation-pulse-qref-stop.md); any other failure, or a stop at 2 ps, fails the job
  local step try=0 ran=0
  rm -f "$d"/cpu_try*.txt "$d/pulse_step_ps.txt"
  for step in 4 3 2; do
    try=$(( try + 1 ))
    deck_prepare "$root/benches/blocks/pulse.sp" "$d" "$SIGNOFF_HEADER"
    sed -i -e "s|\$PULSE_STOP|$(( bits * ui_ps ))p|g" -e "s|\$PULSE_STEP|${step}p|g" "$d/deck.sp"
    if ( deck_run "$d" ); then ran=1; break; fi
    grep -q "Timestep too small" "$d/run.log" || die "ngspice failed in $d (not a time-step stop)"
    echo "characterise: $d stopped (time step too small) at a ${step} ps largest step, attempt $try" >&2
    mv "$d/cpu.txt" "$d/cpu_try$try.txt"; mv "$d/run.log" "$d/run_try$try.log"
  done
  [ "$ran" -eq 1 ] || die "ngspice stopped in $d at every largest step (4, 3, 2 ps)"
  printf 'pulse_step_ps = %s\npulse_attempts = %s\n' "$step" "$try" > "$d/pulse_step_ps.txt"
  "$tools/pulsefit" "$d/pulse.raw" "v(dbp)" "v(dbn)" --pwl "$d/din.pwl" --ui "${ui_ps}e-12" \
    --from "$fit_from" --to "$to" --lead "${ch_lead[$c]}" --taps "${ch_taps[$c]}" --fit-raw "$d/fit.raw" > "$d/fit.txt" \
    || die "pulsefit failed in $d"
  "$tools/eyewidth" "$d/pulse.raw" "v(dbp)" "v(dbn)" --ui "${ui_ps}e-12" --from "$fit_from" --to "$to" > "$d/eye_sim.txt" \
    || die "eyewidth failed on the run in $d"
  "$tools/eyewidth" "$d/fit.raw" "v(fit)" 0 --ui "${ui_ps}e-12" --from "$fit_from" --to "$to" > "$d/eye_fit.txt" \
    || die "eyewidth failed on the fit in $d"
  frontend_setup "$dn" "$c" "$k"
  deck_prepare "$root/benches/blocks/fe_noise.sp" "$dn" "$SIGNOFF_HEADER"
  deck_run "$dn"
}
# the clock path's delays and noise, the sampler
job_clock() {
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
# the rotator table (its result is read below, after the other figures; a missing script is told there)
job_rotator() {
  bash "$root/benches/rotator/table.sh" "$out/rotator" nochain
}

# The queue: the rotator table (the longest), the clock side, then each channel's settings (the longest
# channel first). Each job's log is OUTDIR/JOB.log, its exit status OUTDIR/JOB.status.
queue=()
[ -f "$root/benches/rotator/table.sh" ] && queue+=(rotator)
queue+=(clock)
for c in 16db 7db 3db; do
  for d in "${chans[@]}"; do [ "$d" = "$c" ] || continue; for k in "${settings[@]}"; do queue+=("frontend_${c}_s$k"); done; done
done
run_job() {
  case $1 in
    rotator) job_rotator ;;
    clock) job_clock ;;
    frontend_*) local r=${1#frontend_}; job_frontend "${r%_s*}" "${r##*_s}" ;;
  esac
}
for j in "${queue[@]}"; do
  rm -f "$out/$j.status"
  while [ "$(jobs -rp | wc -l)" -ge "$workers" ]; do wait -n || true; done
  # (the inner subshell is no operand of || or &&, so that set -e holds in the job)
  ( set +e; ( set -e; run_job "$j" ) > "$out/$j.log" 2>&1; echo "$?" > "$out/$j.status" ) &
done
wait
failed=""
for j in "${queue[@]}"; do
  [ "$j" = rotator ] && continue
  st=$(cat "$out/$j.status" 2>/dev/null || echo missing)
  if [ "$st" != 0 ]; then tail -n 20 "$out/$j.log" >&2; failed="$failed $j"; fi
done
[ -z "$failed" ] || die "a run failed (status other than 0):$failed (logs OUTDIR/JOB.log)"
rot_status=missing
[ -f "$root/benches/rotator/table.sh" ] && rot_status=$(cat "$out/rotator.status" 2>/dev/null || echo "no status")

# --- the figures measured once
declare -A F
declare -A D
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

# --- the figures of each channel and setting (P: into the parameter file; Q: diagnostics, printed)
declare -A P
declare -A Q
declare -A PULSE
for c in "${chans[@]}"; do
  for k in "${settings[@]}"; do
    d=$out/pulse_${c}_s$k; s=${c}_s$k
    P[pulse_t0_ps_$s]=$(fig "$d/fit.txt" pulse_t0_ps)
    P[pulse_dt_ps_$s]=$(fig "$d/fit.txt" pulse_dt_ps)
    P[dc_mv_$s]=$(fig "$d/fit.txt" dc_mv)
    P[pulse_fit_rms_mv_$s]=$(fig "$d/fit.txt" pulse_fit_rms_mv)
    PULSE[$s]=$(sed -n 's/^pulse_mv = //p' "$d/fit.txt")
    n=$(wc -w <<< "${PULSE[$s]}")
    [ "$n" -eq $(( ch_taps[$c] * ui_ps )) ] || die "$d/fit.txt: pulse_mv holds $n values, not $(( ch_taps[$c] * ui_ps ))"
    for q in pulse_fit_max_mv pulse_peak_mv pulse_peak_ps pulse_pre1_mv pulse_post1_mv pulse_post2_mv \
             pulse_first_ui_max_mv pulse_last_ui_max_mv fit_rows fit_rms_best_mv fit_rms_best_ps fit_rms_worst_mv \
             fit_rms_worst_ps; do
      Q[${q}_$s]=$(fig "$d/fit.txt" "$q")
    done
    Q[pulse_step_ps_$s]=$(fig "$d/pulse_step_ps.txt" pulse_step_ps)
    Q[pulse_attempts_$s]=$(fig "$d/pulse_step_ps.txt" pulse_attempts)
    Q[pulse_eye_run_ui_$s]=$(fig "$d/eye_sim.txt" eye_width_ui)
    Q[pulse_eye_fit_ui_$s]=$(fig "$d/eye_fit.txt" eye_width_ui)
    uv=$(fig "$out/fe_noise_$s/run.log" fe_noise_uv_rms)
    Q[fe_noise_nv_1ghz_$s]=$(fig "$out/fe_noise_$s/run.log" fe_noise_nv_1ghz)
    P[noise_mv_rms_$s]=$(awk -v u="$uv" 'BEGIN { printf "%.6g", u / 1000 }')
    [ "${P[pulse_t0_ps_$s]}" = "${P[pulse_t0_ps_${c}_s0]}" ] && [ "${P[pulse_dt_ps_$s]}" = "${P[pulse_dt_ps_${c}_s0]}" ] \
      || die "$c: the pulse's grid differs between settings 0 and $k"
  done
done

# --- the rotator table (benches/rotator/table.sh; its failure or absence fails this script, after the rest
# is written to model_CH.params.partial)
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

# ngspice's CPU seconds (user + system) of each run: deck_run's cpu.txt (and the sampler's first pass,
# cpu_op.txt, and a pulse run's stopped attempts, cpu_tryN.txt), the table's own cpu_s; a clock run that the fast or the slow corner shares with this corner's
# is counted once (cpu_clock_fast_s or cpu_clock_slow_s is then 0)
cpu_of() { awk '{ s += $1 + $2 } END { printf "%.1f", s }' "$@"; }
add() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.1f", a + b }'; }
declare -A CPU
runs=(clock clock_fast clock_slow clock_noise sampler)
for c in "${chans[@]}"; do for k in "${settings[@]}"; do runs+=("pulse_${c}_s$k" "fe_noise_${c}_s$k"); done; done
cpu_blocks=0; cpu_pulse=0
for r in "${runs[@]}"; do
  files=()
  for f in "$out/$r/cpu_op.txt" "$out/$r/cpu.txt" "$out/$r"/cpu_try*.txt; do [ -f "$f" ] && files+=("$f"); done
  if [ "${#files[@]}" -gt 0 ]; then c=$(cpu_of "${files[@]}")
  elif { [ "$r" = clock_fast ] && [ "$clock_fast_dir" = "$out/clock" ]; } || { [ "$r" = clock_slow ] && [ "$clock_slow_dir" = "$out/clock" ]; }; then c=0.0
  else die "no CPU time of the run $r"; fi
  CPU[$r]=$c
  cpu_blocks=$(add "$cpu_blocks" "$c")
  case $r in pulse_*|fe_noise_*) cpu_pulse=$(add "$cpu_pulse" "$c") ;; esac
done
cpu_table=""
[ "$rot_ok" -eq 1 ] && cpu_table=$(fig "$out/rotator.log" cpu_s)

# --- the parameter files
commit=$(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo "unknown")
if [ -n "$(git -C "$root" status --porcelain -- benches tools circuits 2>/dev/null)" ]; then commit="$commit plus uncommitted changes"; fi
t_end=$(date +%s)
write_params() {   # $1 channel
  local c=$1 k s
  echo "# periodlock link-model parameters, corner $SIGNOFF_CORNER, channel $c (benches/models/${ch_file[$c]}) (schematic, ngspice 45)"
  echo "# written by benches/blocks/characterise.sh at commit $commit, $(date -u +%Y-%m-%dT%H:%MZ),"
  echo "# from the header $SIGNOFF_HEADER"
  echo "# pulse: PRBS7 transistor runs of $(pulse_bits "$c") bits, one at each CTLE setting, fit over ${Q[fit_rows_${c}_s0]} unit intervals an"
  echo "#   offset, ${ch_taps[$c]} UI span from ${ch_lead[$c]} UI after the launch; at each setting K:"
  for k in "${settings[@]}"; do
    s=${c}_s$k
    echo "#   s$k: peak ${Q[pulse_peak_mv_$s]} mV at ${Q[pulse_peak_ps_$s]} ps, one UI before/after ${Q[pulse_pre1_mv_$s]}/${Q[pulse_post1_mv_$s]} mV,"
    echo "#     two after ${Q[pulse_post2_mv_$s]} mV; residual ${P[pulse_fit_rms_mv_$s]} mV rms (least ${Q[fit_rms_best_mv_$s]} at ${Q[fit_rms_best_ps_$s]} ps, largest"
    echo "#     ${Q[fit_rms_worst_mv_$s]} at ${Q[fit_rms_worst_ps_$s]} ps of the unit interval), largest |residual| ${Q[pulse_fit_max_mv_$s]} mV; first/last UI"
    echo "#     of the span at most ${Q[pulse_first_ui_max_mv_$s]}/${Q[pulse_last_ui_max_mv_$s]} mV; eye at the data bus over the fit's window"
    echo "#     ${Q[pulse_eye_run_ui_$s]} UI (transistor run), ${Q[pulse_eye_fit_ui_$s]} UI (the fit); front-end noise ${P[noise_mv_rms_$s]} mV rms (10 MHz to 20 GHz);"
    echo "#     the run's largest step ${Q[pulse_step_ps_$s]} ps (attempt ${Q[pulse_attempts_$s]})"
  done
  echo "# clock path noise ${cn_uv} uV rms over ${D[clock_slew_mv_per_ps]} mV/ps"
  echo "# tx_rj_ps_rms: stated (benches/models/tx.sp states none), see benches/blocks/characterise.sh"
  echo "# clock.sp at this corner: rising ${D[clock_delay_here_ps]} ps, falling ${D[clock_fall_here_ps]} ps (code 0)"
  echo "# elapsed $(( t_end - t_start )) s for every channel's runs (${chans[*]}), the block runs and the rotator table;"
  echo "#   ngspice's CPU (user + system): block runs $cpu_blocks s (of which the pulse and noise runs $cpu_pulse s), rotator table ${cpu_table:-(missing)} s"
  echo "corner = $SIGNOFF_CORNER"
  echo "channel = $c"
  echo "ui_ps = $ui_ps"
  echo "ctle_settings = ${#settings[@]}"
  echo "pulse_dt_ps = ${P[pulse_dt_ps_${c}_s0]}"
  echo "pulse_t0_ps = ${P[pulse_t0_ps_${c}_s0]}"
  for k in "${settings[@]}"; do
    s=${c}_s$k
    echo "pulse_mv_s$k = ${PULSE[$s]}"
    echo "dc_mv_s$k = ${P[dc_mv_$s]}"
    echo "pulse_fit_rms_mv_s$k = ${P[pulse_fit_rms_mv_$s]}"
    echo "noise_mv_rms_s$k = ${P[noise_mv_rms_$s]}"
  done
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
  echo "clock_rj_ps_rms = ${F[clock_rj_ps_rms]}"
  echo "tx_rj_ps_rms = ${F[tx_rj_ps_rms]}"
}
for k in "${!F[@]}"; do echo "$k = ${F[$k]}"; done | sort
for k in "${!D[@]}"; do echo "$k = ${D[$k]}"; done | sort
for k in "${!P[@]}"; do echo "$k = ${P[$k]}"; done | sort
for k in "${!Q[@]}"; do echo "$k = ${Q[$k]}"; done | sort
echo "characterise_seconds = $(( t_end - t_start ))"
for r in "${runs[@]}"; do echo "cpu_${r}_s = ${CPU[$r]}"; done
echo "cpu_pulse_noise_s = $cpu_pulse"
echo "cpu_blocks_s = $cpu_blocks"
if [ "$rot_ok" -eq 1 ]; then
  echo "cpu_rotator_table_s = $cpu_table"
  echo "cpu_total_s = $(add "$cpu_blocks" "$cpu_table")"
fi
rm -f "$out/model.params" "$out/model.params.partial"
for c in "${chans[@]}"; do
  if [ "$rot_ok" -eq 1 ]; then
    rm -f "$out/model_$c.params.partial"
    write_params "$c" > "$out/model_$c.params"
  else
    rm -f "$out/model_$c.params"
    { echo "# INCOMPLETE: the rotator table is missing (rotator_phase_ps, rotator_fall_ps, clock_delay_ps); not for use"
      write_params "$c"; } > "$out/model_$c.params.partial"
  fi
done
[ "$rot_ok" -eq 1 ] || die "the rotator table is missing: wrote the channels' model_CH.params.partial only"
for c in "${chans[@]}"; do [ "$c" = 7db ] && cp "$out/model_7db.params" "$out/model.params"; done
exit 0
