#!/usr/bin/env bash
# Generates the link model's plots in docs/plots (each PNG is generated: do not edit it; this script and the
# .gp file beside each PNG are its generators):
#   model_training.png  lock from reset at +300 ppm, with the reset registers (the frequency detector off)
#                       and with the detector on (FD_REGS_300, the registers of the model bench's rows
#                       lock_fd_pos300ppm / lock_fd_neg300ppm, benches/model/run.sh), both on one figure:
#                       the model's unwrapped code, the integrator and the lock state against time
#                       (linkmodel --case lock --trace; two lock runs of about 0.1 CPU s each)
#   model_jtol.png      sinusoidal jitter tolerance at 300 ppm against frequency at the four corners, with the
#                       closed-form slew bound and each corner's eye-limited floor (below)
#   model_bathtub.png   a bathtub scan of a fixed data-sampler phase (linkmodel --case scan)
# MODEL_PLOTS picks which to make (default "training jtol bathtub").
# Training and bathtub: PARAMS (default tests/cases/model_tt.params, the typical corner's figures written by
# the block characterisation; tests/cases/handmade_tt.params holds the hand-made design-time estimates; the
# titles say which file was used); two model runs at a time.
# Jitter tolerance: each corner's parameters of the model bench, MODEL_RUN_DIR/<corner>/char/model.params
# (default MODEL_RUN_DIR build/signoff/periodlock.sim.model/spec/model, where `signoff sim
# signoff/periodlock.toml model --corner <corner>` leaves them); a corner whose file is missing is left out
# and named in the plot's title, and with no corner at all the script fails; JTOL_SOURCE, if set, says in the
# title which run made those parameters. At each corner and each of the
# 12 frequencies 40 kHz to 40 MHz, `linkmodel --case jtol --ppm 300 --sj-hz F --bits JTOL_BITS --seed 1`
# (JTOL_BITS default 10^7, the model bench's count; at least two jitter periods), bisection to 0.01 UIpp or
# 2 %; and the floor: `--case jtol --ppm 0 --freeze-after-lock 1 --sj-hz 1e7`, the tolerance of a loop that
# does not follow at all (frozen after lock at 0 ppm, where a frozen loop holds its place), with the same
# bits: the eye that the jitter must close. JTOL_JOBS model runs at once (default 2). Cost at 10^7 bits:
# about 5,500 CPU s for the four corners (the run of commit 90b4284: 5,457 CPU s, each bisection 74 to 125 s,
# 32 min of wall time with JTOL_JOBS=3; about 48 min with 2). The table of every point is written to
# build/plots/jtol_table.txt.
# The model must be built (make model). Every figure is from the model: error counts and rates are estimates
# at the stated noise and jitter of the parameter file.
set -euo pipefail
cd "$(dirname "$0")/../.."
params=${PARAMS:-tests/cases/model_tt.params}
# the CTLE setting of the bathtub (the scan runs no logic): MODEL_CTLE, default the reset setting 2 (a file of one
# fixed response, as tests/cases/model_tt.params, takes any setting alike; the lock runs follow the logic's)
ctle=${MODEL_CTLE:-2}
plots=${MODEL_PLOTS:-training jtol bathtub}
m=build/model/linkmodel
[ -x "$m" ] || { echo "model_plots: $m is missing: run 'make model' first" >&2; exit 1; }
out=build/plots
mkdir -p "$out"
commit=$(git rev-parse --short HEAD 2>/dev/null || echo "${MODEL_COMMIT:-unknown}")
# the logic's commit when the model was built on another copy of rtl/ (make model RTL_DIR=...)
logic=${LOGIC_COMMIT:-$commit}
want() { case " $plots " in *" $1 "*) return 0 ;; *) return 1 ;; esac; }
get() { sed -n "s/^$1 = //p" "$2" | tail -1; }

if want training || want bathtub; then
  # the frequency detector's registers at +-300 ppm: FD_REGS_300 of benches/model/run.sh (FREQ_DET on, 32-word
  # lock windows); read from there so that the plot shows the rows' setting
  fd_regs=$(sed -n 's/^FD_REGS_300=//p' benches/model/run.sh)
  [ -n "$fd_regs" ] || { echo "model_plots: benches/model/run.sh holds no FD_REGS_300" >&2; exit 1; }
  ( "$m" --params "$params" --case lock --ppm 300 --seed 1 --trace $out/training.dat --trace-after-us 4 > $out/training.log
    "$m" --params "$params" --case lock --ppm 300 --seed 1 --regs "$fd_regs" --trace $out/training_fd.dat --trace-after-us 8 \
      > $out/training_fd.log ) &
  p1=$!
  "$m" --params "$params" --case scan --ctle "$ctle" --bits 100000 --step-ps 1 --seed 1 --out $out/scan.dat > $out/scan.log &
  p2=$!
  wait $p1; wait $p2
  corner=$(get corner $out/training.log); rj=$(get rj_ps_rms $out/training.log); noise=$(get noise_mv_rms $out/training.log)
  lock_us=$(get lock_us $out/training.log); gain=$(get gain_reg $out/training.log)
  [ -n "$corner" ] && [ -n "$rj" ] && [ -n "$noise" ] && [ -n "$lock_us" ] && [ -n "$gain" ] || { echo "model_plots: a figure is missing from $out/training.log" >&2; exit 1; }
  lock_us_fd=$(get lock_us $out/training_fd.log); locked_fd=$(get locked $out/training_fd.log)
  [ -n "$lock_us_fd" ] && [ "$locked_fd" = 1 ] || { echo "model_plots: the detector's lock run did not lock ($out/training_fd.log)" >&2; exit 1; }
  run="model, $(basename "$params") (corner $corner), model commit $commit, logic commit $logic"
  run2="RJ $rj ps rms, noise $noise mV rms, seed 1"
  case $corner in
    handmade*) run2="hand-made design-time parameters, not the figures of a corner; $run2" ;;
  esac
  want training && gnuplot -e "datafile='$out/training.dat'; fdfile='$out/training_fd.dat'; run='$run'; run2='$run2'; lock_us=$lock_us; lock_us_fd=$lock_us_fd; gain='$gain'; fd_regs='$fd_regs'" docs/plots/model_training.gp
  want bathtub && gnuplot -e "datafile='$out/scan.dat'; run='$run'; run2='$run2'" docs/plots/model_bathtub.gp
fi

if want jtol; then
  mdir=${MODEL_RUN_DIR:-build/signoff/periodlock.sim.model/spec/model}
  bits=${JTOL_BITS:-10000000}
  jobs=${JTOL_JOBS:-2}
  freqs="4e4 1e5 2e5 4e5 7e5 1e6 2e6 4e6 7e6 1e7 2e7 4e7"
  jd=$out/jtol
  rm -rf "$jd"; mkdir -p "$jd"
  have="" missing=""
  for c in tt slow slow_cold fast; do
    if [ -s "$mdir/$c/char/model.params" ]; then have="$have $c"; else missing="$missing $c"; fi
  done
  [ -n "$have" ] || { echo "model_plots: no corner's parameters under $mdir (run the model bench first)" >&2; exit 1; }
  # one job a line: corner, frequency (or "floor")
  for c in $have; do echo "$c floor"; for f in $freqs; do echo "$c $f"; done; done > "$jd/jobs.txt"
  export m mdir bits jd
  xargs -P "$jobs" -L 1 bash -c '
    c=$0 f=$1 p=$mdir/$c/char/model.params
    if [ "$f" = floor ]; then
      "$m" --params "$p" --case jtol --ppm 0 --freeze-after-lock 1 --sj-hz 1e7 --bits "$bits" --seed 1 > "$jd/$c.floor.log" 2>&1
    else
      "$m" --params "$p" --case jtol --ppm 300 --sj-hz "$f" --bits "$bits" --seed 1 > "$jd/$c.$f.log" 2>&1
    fi' < "$jd/jobs.txt" || { echo "model_plots: a jitter-tolerance run failed (build/plots/jtol/)" >&2; exit 1; }
  {
    echo "# corner sj_hz jtol_uipp fail_uipp slew_bound_uipp floor_uipp bits cpu_s  (generated by docs/plots/model_plots.sh:"
    echo "#   linkmodel --case jtol --ppm 300 --bits $bits --seed 1, model and logic commit $commit; floor: --ppm 0"
    echo "#   --freeze-after-lock 1 --sj-hz 1e7)"
  } > $out/jtol_table.txt
  for c in $have; do
    fl=$(get jtol_uipp "$jd/$c.floor.log")
    [ -n "$fl" ] || { echo "model_plots: no floor in $jd/$c.floor.log" >&2; exit 1; }
    : > "$jd/$c.dat"
    for f in $freqs; do
      lg=$jd/$c.$f.log
      a=$(get jtol_uipp "$lg"); x=$(get jtol_fail_uipp "$lg"); sb=$(get slew_bound_uipp "$lg"); nb=$(get jtol_bits "$lg"); s=$(get run_s "$lg")
      [ -n "$a" ] && [ -n "$x" ] && [ -n "$sb" ] && [ -n "$nb" ] || { echo "model_plots: a figure is missing from $lg" >&2; exit 1; }
      echo "$f $a $x $sb $fl $nb" >> "$jd/$c.dat"
      echo "$c $f $a $x $sb $fl $nb ${s:-?}" >> $out/jtol_table.txt
    done
    echo "$c floor_uipp $fl cpu_s $(get run_s "$jd/$c.floor.log")" >> $out/jtol_table.txt
  done
  c0=$(echo $have | cut -d' ' -f1)
  rj=$(get rj_ps_rms "$jd/$c0.floor.log"); noise=$(get noise_mv_rms "$jd/$c0.floor.log")
  src=${JTOL_SOURCE:-"each corner's parameters of the model bench"}
  run="model, $src"
  run2="model and logic commit $commit; $bits PRBS31 bits a trial, seed 1; RJ $rj ps rms, noise $noise mV rms at $c0"
  [ -n "$missing" ] && run2="$run2; corners not run:$missing"
  # a corner not run gets a file of one undefined point, so that its curves are empty (the title names it)
  for c in $missing; do echo "NaN NaN NaN NaN NaN 0" > "$jd/$c.dat"; done
  run=${run//\'/\'\'}   # a quote inside gnuplot's single-quoted string is written twice
  gnuplot -e "f_tt='$jd/tt.dat'; f_slow='$jd/slow.dat'; f_slow_cold='$jd/slow_cold.dat'; f_fast='$jd/fast.dat'; ref='$jd/$c0.dat'; run='$run'; run2='$run2'; bits='$bits'" docs/plots/model_jtol.gp
  cat $out/jtol_table.txt
fi
