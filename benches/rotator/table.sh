#!/usr/bin/env bash
# table.sh OUTDIR [nochain] [long]: rotator 0's code-to-phase table at this corner (or mismatch sample), all
# 64 codes in one transient, and the edge counts of the dividers that its clock drives.
#
# Uses $SIGNOFF_HEADER and $SIGNOFF_NETLIST (as a signoff command bench does: the netlist must hold rotator,
# clkbuf, sampler, div2, c2mos, div5, deser5 and bias (rotator, clkbuf, sampler, div2 and bias in mode
# nochain), or, with ROTATOR_LOADS=schematics, the rotator alone: see below) and $SIGNOFF_VDD. Runs the plain
# deck benches/rotator/table.sp in OUTDIR with the code lines that this script writes (codes.sp) from its
# code schedule (schedule.txt), then build/tools/rottable on the raw file.
#
# Modes (words after OUTDIR, in any order):
#   (none)    the deck as it stands: rotator 0, its real load (clkbuf, data samplers 0 and 2, div2) and the
#             divider chain that its clock drives (c2mos, div5, the deser5 clock pins); bench rotator
#             (benches/rotator/run.sh), whose divider-slip check needs the chain
#   nochain   the same deck without the chain: the lines of table.sp between "chain: begin" and
#             "chain: end" (c2mos, div5, the deser5 pin models and div5's reset) are deleted from OUTDIR's
#             copy, and v(cks), v(ck250) from its save and write lines. The rotator's load is unchanged
#             (clkbuf, two samplers, div2 with its output load); div2's I output then drives its 192 fF
#             without c2mos's input. For the block characterisation (benches/blocks/characterise.sh), which
#             needs the table and not the chain: the same table format; rottable checks ck0 and div2's I
#             and Q only (--chain div2), so divider_slips counts div2's bad periods, and no cks or ck250
#             figure is printed. At tt (a scratch copy of the deck of commit 005f7b8 with the chain's lines
#             deleted; the extracted rotator; Sparse, 5 ps) the table was within 0.007 ps rising and
#             0.003 ps falling of the full deck's at every code, 200 CPU s against 289.5 s, the two runs side
#             by side on the shared machine; at fast within 0.005 ps, 315 s against 465 s. On the tree of
#             commit e68ce6e (this mode, `table.sh OUTDIR nochain` from the project's root with the
#             corner's header and netlist as signoff writes them, nice 0, the machine at a load of 7 to 9):
#             225 CPU s at tt and 254 s at fast, each table within 0.008 ps of bench rotator's at its
#             corner (321 and 402 s with the chain, nice 10, at the same time).
#   long      the design-time settling check: every code held 400 ps longer (the deck's tstop is then
#             rewritten in OUTDIR's copy); compare its table with a normal run's
#
# Writes, in OUTDIR:
#   rotator_table.txt   a header comment, then 64 lines "code rise_ps fall_ps": the rising and the falling
#                       crossing of ck0p - ck0n (the data samplers' clock pins) after the rising crossing
#                       of ph0p - ph0n (the mean of those in the code's settled window), unwrapped so
#                       that it increases with the code
#   rotator_slips.txt   each divider's edge count and the periods that are not its own (a slip or a runt)
# Prints: settle_ps, repeat_ps, clock_runts, divider_slips and the per-divider counts (from rottable),
# cpu_s (ngspice's user + system CPU seconds), ivcc_ma, ivdd_ma (mean supply currents over the codes; in mode
# nochain ivdd_ma is the rotator's CMOS alone).
# Exits non-zero when ngspice or the measurement fails.
#
# The table is taken from the pass 0 .. 63; code 0 is measured again after the second wrap, and repeat_ps is
# its difference from the first (whole periods taken off): a check of the start from the operating point
# (the phases are static there, and the HBTs' self-heating then settles over a few ns).
set -euo pipefail
out=${1:?usage: benches/rotator/table.sh OUTDIR [nochain] [long]}
chain=1; extra=0; long=0
for m in "${@:2}"; do
  case $m in
    nochain) chain=0 ;;
    long)    long=1; extra=400 ;;
    *) echo "table.sh: unknown mode '$m' (only 'nochain' and 'long')" >&2; exit 2 ;;
  esac
done
cells="rotator clkbuf sampler div2 bias"
(( chain )) && cells="rotator clkbuf sampler div2 c2mos div5 deser5 bias"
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
      for c in ${cells#rotator }; do
        grep -qi "^\.subckt $c " "$SIGNOFF_NETLIST" && continue
        [ -s "$root/circuits/$c.sp" ] || { echo "table.sh: no schematic circuits/$c.sp" >&2; exit 1; }
        echo "* $c: circuits/$c.sp (schematic; added by benches/rotator/table.sh)"
        cat "$root/circuits/$c.sp"
      done; } > "$out/netlist.sp.new"
    mv "$out/netlist.sp.new" "$out/netlist.sp" ;;
  *) echo "table.sh: ROTATOR_LOADS is '$ROTATOR_LOADS' (only 'schematics' or unset)" >&2; exit 2 ;;
esac
for c in $cells; do
  grep -qi "^\.subckt $c " "$out/netlist.sp" || { echo "table.sh: the netlist has no cell $c" >&2; exit 1; }
done

ln -sf "$SIGNOFF_HEADER" "$out/header.sp"
ln -sf "$root/benches/models/phases.sp" "$out/phases.sp"
ln -sf "$root/benches/models/iref.sp" "$out/iref.sp"
cp "$root/benches/rotator/table.sp" "$out/table.sp"
if (( ! chain )); then
  # the chain's lines, and its two vectors on the save and the write line; each must be there exactly once
  [ "$(grep -c '^\*\*\* chain: begin' "$out/table.sp")" = 1 ] && [ "$(grep -c '^\*\*\* chain: end' "$out/table.sp")" = 1 ] || {
    echo "table.sh: benches/rotator/table.sp does not hold one 'chain: begin' and one 'chain: end' line" >&2; exit 1; }
  [ "$(grep -c '^\(save\|write table.raw\) .* v(cks) v(ck250)$' "$out/table.sp")" = 2 ] || {
    echo "table.sh: benches/rotator/table.sp's save and write lines do not end in v(cks) v(ck250)" >&2; exit 1; }
  sed -i -e '/^\*\*\* chain: begin/,/^\*\*\* chain: end/d' \
         -e 's/^\(save\|write table.raw\) \(.*\) v(cks) v(ck250)$/\1 \2/' "$out/table.sp"
  ! grep -qi "c2mos\|div5\|deser5\|cks\|ck250" <(grep -v '^\*' "$out/table.sp") || {
    echo "table.sh: OUTDIR's table.sp still holds a line of the chain in mode nochain" >&2; exit 1; }
fi

# Schedule (the deck's banner says why). The sequence is 63 (the operating point), then 0, 1 .. 63, 0; move
# n (n = 1 .. 65) is at t(n) = t(n-1) + hold(code of move n-1), t(1) = t1 = 1287 ps, about 40 ps after code
# 63's rising crossing of ck0p - ck0n in the fourth period (47 ps after ph0's at tt for code 0, less a step).
# hold = 806.25 ps (2 periods and one step), and 1206.25 ps (one period more) for the codes 8k + 1 (1, 9, 17,
# .. 57), where the first unit joins a pair that carried no current: the extracted rotator's idle pair takes
# about 700 ps to turn that unit's current into output current (its tail line and pair node first discharge);
# and 200 ps more (1006.25 ps, 1406.25 ps for 16j + 1) for the codes 16j + 1 .. 16j + 8, the octants 0, 2, 4
# and 6 where the thermometer adds weight to selector B: there the unit joining B's pair is slowest to come
# on, and at slow the falling crossing 567 ps after the move was short of settled (with the repaired layout
# of the drawn rotator, code 50's fell below code 49's: docs/failures/rotator-table-fall-slow.md). The eight
# codes' 1,600 ps are four periods, so every other octant starts at the same phase as before.
# The code of move n is measured in [t(n) + hold - 256.25, t(n) + hold): its last rising and falling
# crossings, 550 to 806 ps after the move (950 to 1206 ps for 8k + 1; settle_ps, the spread of one sense in
# the window, is then 0: the "long" run is the settling check). Mode "long" (design time) holds every code
# 400 ps longer, and so measures it 400 ps later: at tt (the circuits of commit 194732a, the 806.25 ps hold
# everywhere, schematic) its table and the normal one differed by at most 0.085 ps rising and 0.118 ps falling.
ramp=50
hold_of() {   # $1 code: its hold, ps
  awk -v e="$extra" -v c="$1" 'BEGIN{printf "%.2f", 806.25 + e + (c % 8 == 1 ? 400 : 0) + (c % 16 >= 1 && c % 16 <= 8 ? 200 : 0)}'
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
if (( ! long )); then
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
  # Sparse; with the extracted rotator it failed at tt as well (the deck without the chain, the tree of
  # commit 005f7b8). table.sp sets Sparse's pivot threshold (pivrel) and says why.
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

# div5 leaves reset at 0.5 ns (the deck); edges are counted from 1.5 ns on (div2's too, in mode nochain).
if (( chain )); then
  rt_chain=(--vth-cmos "$(awk -v d="$SIGNOFF_VDD" 'BEGIN{print d / 2}')")
else
  rt_chain=(--chain div2)
fi
"$rottable" table.raw "${rt_chain[@]}" --schedule schedule.txt --table rotator_table.txt --slips rotator_slips.txt \
  --count-from 1.5e-9 > rottable.txt
cat rottable.txt
for k in ivcc_ma ivdd_ma; do
  v=$(sed -n "s/^$k = //p" table.log); [ -n "$v" ] || { echo "table.sh: table.log holds no $k" >&2; exit 1; }
  echo "$k = $v"
done
echo "cpu_s = $cpu"
