#!/usr/bin/env bash
# table.sh OUTDIR: rotator 0's code-to-phase table at this corner (or mismatch sample), all 64 codes in one
# transient, and the edge counts of the dividers that its clock drives.
#
# Uses $SIGNOFF_HEADER and $SIGNOFF_NETLIST (as a signoff command bench does: the netlist must hold rotator,
# clkbuf, sampler, div2, c2mos, div5, deser5 and bias, or, with ROTATOR_LOADS=schematics, the rotator alone:
# see below) and $SIGNOFF_VDD. Runs the plain deck
# benches/rotator/table.sp in OUTDIR with the code lines that this script writes (codes.sp) from its code
# schedule (schedule.txt), then build/tools/rottable on the raw file.
#
# Writes, in OUTDIR:
#   rotator_table.txt   a header comment, then 64 lines "code rise_ps fall_ps": the rising and the falling
#                       crossing of ck0p - ck0n (the data samplers' clock pins) after the rising crossing
#                       of ph0p - ph0n (the mean of those in the code's settled window), unwrapped so
#                       that it increases with the code
#   rotator_slips.txt   each divider's edge count and the periods that are not its own (a slip or a runt)
# Prints: settle_ps, repeat_ps, clock_runts, divider_slips and the per-divider counts (from rottable),
# cpu_s (ngspice's user + system CPU seconds), ivcc_ma, ivdd_ma (mean supply currents over the codes).
# Exits non-zero when ngspice or the measurement fails.
#
# The table is taken from the pass 0 .. 63; code 0 is measured again after the second wrap, and repeat_ps is
# its difference from the first (whole periods taken off): a check of the start from the operating point
# (the phases are static there, and the HBTs' self-heating then settles over a few ns).
# table.sh OUTDIR long: the design-time settling check (every code held 400 ps longer; the deck's tstop is
# then rewritten in OUTDIR's copy); compare its table with a normal run's.
set -euo pipefail
out=${1:?usage: benches/rotator/table.sh OUTDIR [long]}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "$0")/../.." && pwd)
rottable=$root/build/tools/rottable
[ -x "$rottable" ] || { echo "table.sh: $rottable is missing: run 'make tools' first" >&2; exit 1; }
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do [ -s "$f" ] || { echo "table.sh: no file $f" >&2; exit 1; }; done
mkdir -p "$out"
out=$(cd "$out" && pwd)

# ROTATOR_LOADS=schematics (the bench of signoff/rotator.toml, whose $SIGNOFF_NETLIST holds the drawn rotator
# alone): the blocks around it, its load and the dividers it clocks, none of them drawn, come from their
# schematics in circuits/. Unset (signoff/periodlock.toml): every block comes from $SIGNOFF_NETLIST.
case ${ROTATOR_LOADS:-} in
  "") ln -sf "$SIGNOFF_NETLIST" "$out/netlist.sp" ;;
  schematics)
    { cat "$SIGNOFF_NETLIST"
      for c in clkbuf sampler div2 c2mos div5 deser5 bias; do
        grep -qi "^\.subckt $c " "$SIGNOFF_NETLIST" && continue
        [ -s "$root/circuits/$c.sp" ] || { echo "table.sh: no schematic circuits/$c.sp" >&2; exit 1; }
        echo "* $c: circuits/$c.sp (schematic; added by benches/rotator/table.sh)"
        cat "$root/circuits/$c.sp"
      done; } > "$out/netlist.sp.new"
    mv "$out/netlist.sp.new" "$out/netlist.sp" ;;
  *) echo "table.sh: ROTATOR_LOADS is '$ROTATOR_LOADS' (only 'schematics' or unset)" >&2; exit 2 ;;
esac
for c in rotator clkbuf sampler div2 c2mos div5 deser5 bias; do
  grep -qi "^\.subckt $c " "$out/netlist.sp" || { echo "table.sh: the netlist has no cell $c" >&2; exit 1; }
done

ln -sf "$SIGNOFF_HEADER" "$out/header.sp"
ln -sf "$root/benches/models/phases.sp" "$out/phases.sp"
ln -sf "$root/benches/models/iref.sp" "$out/iref.sp"
cp "$root/benches/rotator/table.sp" "$out/table.sp"

# Schedule (the deck's banner says why). The sequence is 63 (the operating point), then 0, 1 .. 63, 0; move
# n (n = 1 .. 65) is at t(n) = t(n-1) + hold(code of move n-1), t(1) = t1 = 1287 ps, about 40 ps after code
# 63's rising crossing of ck0p - ck0n in the fourth period (47 ps after ph0's at tt for code 0, less a step).
# hold = 806.25 ps (2 periods and one step), and 1206.25 ps (one period more) for the codes 8k + 1 (1, 9, 17,
# .. 57), where the first unit joins a pair that carried no current: the extracted rotator's idle pair takes
# about 700 ps to turn that unit's current into output current (its tail line and pair node first discharge).
# The code of move n is measured in [t(n) + hold - 256.25, t(n) + hold): its last rising and falling
# crossings, 550 to 806 ps after the move (950 to 1206 ps for 8k + 1; settle_ps, the spread of one sense in
# the window, is then 0: the "long" run is the settling check). Mode "long" (design time) holds every code
# 400 ps longer, and so measures it 400 ps later: at tt (the circuits of commit 194732a, the 806.25 ps hold
# everywhere, schematic) its table and the normal one differed by at most 0.085 ps rising and 0.118 ps falling.
mode=${2:-}
case $mode in
  "")   extra=0 ;;
  long) extra=400 ;;
  *) echo "table.sh: unknown mode '$mode' (only 'long')" >&2; exit 2 ;;
esac
ramp=50
hold_of() {   # $1 code: its hold, ps
  awk -v e="$extra" -v c="$1" 'BEGIN{printf "%.2f", 806.25 + e + (c % 8 == 1 ? 400 : 0)}'
}
t1=1287
sel_delay=100
# Code lines of code c, as code_lines() of benches/lane/run.sh: "a b w" (selector A's pair, B's pair,
# thermometer lines high).
lines_of() {
  local c=$1 k m
  k=$(( c / 8 )); m=$(( c % 8 ))
  if (( k % 2 == 0 )); then echo "$(( k / 2 )) $(( k / 2 )) $m"
  else echo "$(( ((k + 1) / 2) % 4 )) $(( (k - 1) / 2 )) $(( 8 - m ))"; fi
}
ps() { awk "BEGIN{printf \"%.2f\", $1}"; }   # an expression of times in ps, two decimals

seq_codes=(63 $(seq 0 63) 0)
names=(sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 t0 t1 t2 t3 t4 t5 t6 t7)
declare -A pwl cur
level() {   # $1 line name, $2 a, $3 b, $4 w: 1 or 0
  case $1 in
    sa*) (( ${1#sa} == $2 )) && echo 1 || echo 0 ;;
    sb*) (( ${1#sb} == $3 )) && echo 1 || echo 0 ;;
    t*)  (( ${1#t} < $4 )) && echo 1 || echo 0 ;;
  esac
}
read -r a0 b0 w0 <<< "$(lines_of 63)"
for n in "${names[@]}"; do cur[$n]=$(level "$n" "$a0" "$b0" "$w0"); pwl[$n]="0 ${cur[$n]}"; done

echo "# rotator 0's measured windows, written by benches/rotator/table.sh: code from_s to_s" > "$out/schedule.txt"
t=$t1
for (( i = 1; i < ${#seq_codes[@]}; i++ )); do
  c=${seq_codes[$i]}
  (( i == 1 )) || t=$(ps "$t + $hold")
  hold=$(hold_of "$c")
  read -r a b w <<< "$(lines_of "$c")"
  boundary=$(( c % 8 == 0 ))
  moved=0
  for n in "${names[@]}"; do
    new=$(level "$n" "$a" "$b" "$w")
    [ "$new" = "${cur[$n]}" ] && continue
    case $n in
      t*) at=$t; moved=$(( moved + 1 )) ;;
      *) (( boundary )) || { echo "table.sh: selector line $n moves inside an octant (code $c)" >&2; exit 1; }
         at=$(ps "$t + $sel_delay") ;;
    esac
    pwl[$n]+=" ${at}p ${cur[$n]} $(ps "$at + $ramp")p $new"
    cur[$n]=$new
  done
  (( moved == 1 )) || { echo "table.sh: $moved thermometer lines move at code $c (one expected)" >&2; exit 1; }
  echo "$c $(ps "$t + $hold - 256.25")e-12 $(ps "$t + $hold")e-12" >> "$out/schedule.txt"
done
tstop=$(awk -v t="$t" -v h="$hold" 'BEGIN{printf "%d", t + h + 13}')
if [ -z "$mode" ]; then
  grep -q "^tran 1p ${tstop}p 0 5p$" "$out/table.sp" || {
    echo "table.sh: benches/rotator/table.sp's tran does not end at the schedule's end, ${tstop} ps" >&2; exit 1; }
else
  sed -i "s/^tran 1p [0-9]*p 0 5p$/tran 1p ${tstop}p 0 5p/; s/ to=[0-9.]*n$/ to=${tstop}p/" "$out/table.sp"
fi

{
  echo "* rotator 0's code lines, written by benches/rotator/table.sh from its code schedule: each line a"
  echo "* CMOS-level PWL (0 or vdd = $SIGNOFF_VDD V, ${ramp} ps ramps) through 1 kohm"
  for n in "${names[@]}"; do
    v=""
    set -- ${pwl[$n]}
    while (( $# )); do v+=" $1 $(awk -v l="$2" -v d="$SIGNOFF_VDD" 'BEGIN{printf "%.4g", l * d}')"; shift 2; done
    echo "V$n d$n 0 PWL($v )"
    echo "R$n d$n $n 1k"
  done
} > "$out/codes.sp"

{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for o in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi"
  done
  # Sparse, not KLU: KLU takes 12 % less CPU on this deck (a 5 ns scratch run), but the powered operating
  # point failed under it at slow (gmin and source stepping, then the transient op), and converged under
  # Sparse.
} > "$out/.spiceinit"

cd "$out"
rm -f table.raw
# ngspice's CPU time: the subshell's `times` gives its children's user and system time.
if ! ( ngspice -b table.sp > table.log 2>&1; rc=$?; times > times.txt; exit $rc ); then
  tail -n 30 table.log >&2; echo "table.sh: ngspice failed" >&2; exit 1
fi
if grep -i "error" table.log | grep -vi "reltol\|abstol" >&2; then echo "table.sh: ngspice reported an error" >&2; exit 1; fi
[ -s table.raw ] || { echo "table.sh: no raw file" >&2; exit 1; }
cpu=$(awk 'NR == 2 { s = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); s += a[1] * 60 + a[2] } printf "%.1f", s }' times.txt)
[ -n "$cpu" ] || { echo "table.sh: no CPU time" >&2; exit 1; }

# div5 leaves reset at 0.5 ns (the deck); edges are counted from 1.5 ns on.
"$rottable" table.raw --schedule schedule.txt --table rotator_table.txt --slips rotator_slips.txt \
  --count-from 1.5e-9 --vth-cmos "$(awk -v d="$SIGNOFF_VDD" 'BEGIN{print d / 2}')" > rottable.txt
cat rottable.txt
for k in ivcc_ma ivdd_ma; do
  v=$(sed -n "s/^$k = //p" table.log); [ -n "$v" ] || { echo "table.sh: table.log holds no $k" >&2; exit 1; }
  echo "$k = $v"
done
echo "cpu_s = $cpu"
