#!/usr/bin/env bash
# Tests of benches/blocks/lib.sh, the shell functions of the block characterisation and the sampler bench:
# the fast and slow headers made from a typical one (known answers: the kit's corner sections, temperature
# and supplies of the limits file's fast and slow corners), a header that lacks or repeats a line, the
# figure reader (`name = number`) on good, missing, repeated and garbled lines, and the rotator table's
# reader on a good table, a short one, one out of order and one with a garbled number; the operating
# point's nodesets from an ascii raw file (known answer), and a raw file cut short, binary, garbled, without
# voltages or missing, which must fail; the CTLE's peaking lines at each setting (known answers) and a
# setting out of range, which must fail. Then benches/blocks/characterise.sh's refusals, which stop it before
# any simulation: CHANNELS with a word that names no channel, a channel named twice, no channel at all, a bad
# CHARACTERISE_WORKERS (exit 2), and a netlist whose ctle has the ports of before this cut (exit 1).
# One line a case, then "N passed, N failed". Runs no simulation.
set -uo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
pass=0; fail=0
tmp=$(mktemp -d "${TMPDIR:-/tmp}/periodlock-blocks-XXXXXX")
trap 'rm -rf "$tmp"' EXIT
ok() { pass=$((pass + 1)); echo "PASS $1"; }
ko() { fail=$((fail + 1)); echo "FAIL $1${2:+: $2}"; }
# each case runs in a subshell: die exits it, not the test
lib() { ( . "$root/benches/blocks/lib.sh"; "$@" ) 2> "$tmp/err"; }

m=/kit/models
cat > "$tmp/tt.spice" <<H
* tt
.lib $m/cornerMOSlv.lib mos_tt
.lib $m/cornerMOShv.lib mos_tt
.lib $m/cornerRES.lib res_typ
.lib $m/cornerCAP.lib cap_typ
.lib $m/cornerHBT.lib hbt_typ
.lib $m/cornerDIO.lib dio_tt
.include $m/sg13g2_bondpad.lib
.option seed=1
.temp 25
.param vdd=1.2
.param vcc=2.5
.include "$m/sg13g2_esd.lib"
H
cat > "$tmp/fast.want" <<H
.lib $m/cornerMOSlv.lib mos_ff
.lib $m/cornerMOShv.lib mos_ff
.lib $m/cornerRES.lib res_bcs
.lib $m/cornerCAP.lib cap_bcs
.lib $m/cornerHBT.lib hbt_bcs
.lib $m/cornerDIO.lib dio_ff
.include $m/sg13g2_bondpad.lib
.option seed=1
.temp -40
.param vdd=1.26
.param vcc=2.625
.include "$m/sg13g2_esd.lib"
H
sed -e 's/mos_ff/mos_ss/g; s/_bcs/_wcs/g; s/dio_ff/dio_ss/; s/^\.temp -40/.temp 105/; s/vdd=1.26/vdd=1.14/; s/vcc=2.625/vcc=2.375/' \
  "$tmp/fast.want" > "$tmp/slow.want"

for c in fast slow; do
  if lib corner_header "$tmp/tt.spice" $c "$tmp/$c.spice" && diff <(tail -n +2 "$tmp/$c.spice") "$tmp/$c.want" > "$tmp/diff"; then
    head -n 1 "$tmp/$c.spice" | grep -q "^\* $c " && ok "$c header from the typical one" || ko "$c header from the typical one" "first line: $(head -n 1 "$tmp/$c.spice")"
  else
    ko "$c header from the typical one" "$(tr '\n' ' ' < "$tmp/diff") $(cat "$tmp/err")"
  fi
done
# the slow header is not the fast one (a swapped table would pass neither known answer above, but say so)
lib corner_header "$tmp/tt.spice" slow "$tmp/s2.spice"; lib corner_header "$tmp/tt.spice" fast "$tmp/f2.spice"
grep -q "^\.temp 105" "$tmp/s2.spice" && grep -q "^\.temp -40" "$tmp/f2.spice" && ok "slow is hot and fast is cold" || ko "slow is hot and fast is cold"
grep -v '^\.temp' "$tmp/tt.spice" > "$tmp/notemp.spice"
lib corner_header "$tmp/notemp.spice" fast "$tmp/x.spice" && ko "a header without .temp fails" || ok "a header without .temp fails"
{ cat "$tmp/tt.spice"; echo ".lib $m/cornerHBT.lib hbt_typ"; } > "$tmp/twice.spice"
lib corner_header "$tmp/twice.spice" slow "$tmp/x.spice" && ko "a header with two HBT sections fails" || ok "a header with two HBT sections fails"
lib corner_header "$tmp/tt.spice" medium "$tmp/x.spice" && ko "an unknown corner name fails" || ok "an unknown corner name fails"

printf 'a = 1.5\nb = -2e-3\nc = x1\nd = 1\nd = 2\n' > "$tmp/figs.txt"
v=$(lib fig "$tmp/figs.txt" a) && [ "$v" = 1.5 ] && ok "figure read" || ko "figure read" "'$v'"
v=$(lib fig "$tmp/figs.txt" b) && [ "$v" = -2e-3 ] && ok "negative figure in e notation read" || ko "negative figure in e notation read" "'$v'"
lib fig "$tmp/figs.txt" c > /dev/null && ko "a garbled figure fails" || ok "a garbled figure fails"
lib fig "$tmp/figs.txt" d > /dev/null && ko "a repeated figure fails" || ok "a repeated figure fails"
lib fig "$tmp/figs.txt" e > /dev/null && ko "a missing figure fails" || ok "a missing figure fails"
lib fig "$tmp/none.txt" a > /dev/null && ko "a missing file fails" || ok "a missing file fails"

{ echo "# rotator table (test)"; for c in $(seq 0 63); do echo "$c $((40 + 6 * c)).5 $((42 + 6 * c)).25"; done; } > "$tmp/tbl.txt"
r=$(lib rotator_column "$tmp/tbl.txt" 2); f=$(lib rotator_column "$tmp/tbl.txt" 3)
set -- $r; n=$#; first=$1; last=${64:-}
set -- $f; ffirst=$1
[ "$n" -eq 64 ] && [ "$first" = 40.5 ] && [ "$last" = 418.5 ] && [ "$ffirst" = 42.25 ] && ok "rotator table read (rise and fall columns)" \
  || ko "rotator table read (rise and fall columns)" "n $n, first $first, last $last, fall first $ffirst"
head -n 64 "$tmp/tbl.txt" > "$tmp/short.txt"
lib rotator_column "$tmp/short.txt" 2 > /dev/null && ko "a table of 63 codes fails" || ok "a table of 63 codes fails"
awk 'NR == 3 { l = $0; next } NR == 4 { print; print l; next } { print }' "$tmp/tbl.txt" > "$tmp/order.txt"
lib rotator_column "$tmp/order.txt" 2 > /dev/null && ko "codes out of order fail" || ok "codes out of order fail"
sed '10s/ [0-9.]*$/ 4x.2/' "$tmp/tbl.txt" > "$tmp/garbled.txt"
lib rotator_column "$tmp/garbled.txt" 3 > /dev/null && ko "a garbled number fails" || ok "a garbled number fails"

# raw_nodesets: an ascii raw file of two points (ngspice's layout: "index<TAB>first value", then one value a
# line); the first point's voltages become .nodeset lines, a device-internal node ('#') and a current do not
raw() {   # $1: the values of the first point, one a line (time, v(a), v(b), v(q.x1.q1#collci), i(vs))
  printf 'Title: test\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 5\nNo. Points: 2\nVariables:\n'
  printf '\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(x1.b)\tvoltage\n\t3\tv(q.x1.q1#collci)\tvoltage\n\t4\ti(vs)\tcurrent\nValues:\n'
  { read -r t; printf ' 0\t%s\n' "$t"; while read -r v; do printf '\t%s\n' "$v"; done; } <<< "$1"
  printf ' 1\t1e-12\n\t9\n\t9\n\t9\n\t9\n'
}
raw "$(printf '0\n2.5\n-1.25e-01\n0.7\n3e-3')" > "$tmp/op.raw"
printf '.nodeset v(a)=2.5\n.nodeset v(x1.b)=-1.25e-01\n' > "$tmp/ns.want"
if lib raw_nodesets "$tmp/op.raw" "$tmp/ns.inc" && cmp -s "$tmp/ns.inc" "$tmp/ns.want"; then ok "raw_nodesets: the first point's voltages, no internal node, no current"
else ko "raw_nodesets: the first point's voltages, no internal node, no current" "$(tr '\n' ' ' < "$tmp/ns.inc" 2>/dev/null) $(cat "$tmp/err")"; fi
head -n 16 "$tmp/op.raw" > "$tmp/cut.raw"
lib raw_nodesets "$tmp/cut.raw" "$tmp/x.inc" && ko "raw_nodesets: a raw file cut short in its first point fails" || ok "raw_nodesets: a raw file cut short in its first point fails"
sed 's/^Values:$/Binary:/' "$tmp/op.raw" > "$tmp/bin.raw"
lib raw_nodesets "$tmp/bin.raw" "$tmp/x.inc" && ko "raw_nodesets: a binary raw file fails" || ok "raw_nodesets: a binary raw file fails"
raw "$(printf '0\n2.5\n1.2x\n0.7\n3e-3')" > "$tmp/garbled.raw"
lib raw_nodesets "$tmp/garbled.raw" "$tmp/x.inc" && ko "raw_nodesets: a garbled voltage fails" || ok "raw_nodesets: a garbled voltage fails"
sed 's/\tvoltage$/\tcurrent/' "$tmp/op.raw" > "$tmp/nov.raw"
lib raw_nodesets "$tmp/nov.raw" "$tmp/x.inc" && ko "raw_nodesets: a raw file with no voltage fails" || ok "raw_nodesets: a raw file with no voltage fails"
lib raw_nodesets "$tmp/none.raw" "$tmp/x.inc" && ko "raw_nodesets: a missing raw file fails" || ok "raw_nodesets: a missing raw file fails"

v=$(bash -c ". '$root/benches/blocks/lib.sh'; below_lane; ps -o ni= -p \$\$" 2>&1 | tr -d ' ')
[ "$v" -ge 10 ] 2>/dev/null && ok "below_lane lowers the caller's priority (nice $v)" || ko "below_lane lowers the caller's priority" "nice '$v'"

( unset SIGNOFF_DIR; SIGNOFF_HEADER=h SIGNOFF_NETLIST=n lib signoff_env ) && ko "signoff_env fails without SIGNOFF_DIR" || ok "signoff_env fails without SIGNOFF_DIR"
( SIGNOFF_DIR=d SIGNOFF_HEADER=h SIGNOFF_NETLIST=n lib signoff_env ) && ok "signoff_env passes with all three set" || ko "signoff_env passes with all three set"

# ctle_lines: setting k ties pk1 .. pk_k to vddl, the others to vss
for k in 0 1 2 3; do
  want=""
  for i in 1 2 3; do
    if [ "$i" -le "$k" ]; then want="$want|Rpk$i pk$i vddl 1k"; else want="$want|Rpk$i pk$i vss 1k"; fi
  done
  got=$(lib ctle_lines "$k" | sed 's/^/|/' | tr -d '\n')
  [ "$got" = "$want" ] && ok "ctle_lines $k" || ko "ctle_lines $k" "got '$got', want '$want'"
done
[ "$(lib ctle_lines 1 | grep -c vddl)" -eq 1 ] && [ "$(lib ctle_lines 3 | grep -c vss)" -eq 0 ] \
  && ok "ctle_lines: one line high at 1, none low at 3" || ko "ctle_lines: one line high at 1, none low at 3"
for k in 4 -1 x ""; do
  lib ctle_lines "$k" > /dev/null && ko "ctle_lines '$k' fails" || ok "ctle_lines '$k' fails"
done

# characterise.sh's refusals (each stops before any simulation)
printf '.subckt %s a b\n.ends\n' rx_term cml_buf rotator clkbuf sampler div2 demux12 bias > "$tmp/old.net"
cp "$tmp/old.net" "$tmp/new.net"
echo ".subckt ctle inp inn outp outn vb vcc vss" >> "$tmp/old.net"
echo ".subckt ctle inp inn outp outn pk1 pk2 pk3 vb vcc vdd vss" >> "$tmp/new.net"
char() {   # $1 netlist; the environment's CHANNELS and CHARACTERISE_WORKERS; prints the exit status
  ( SIGNOFF_HEADER="$tmp/tt.spice" SIGNOFF_NETLIST="$1" SIGNOFF_CORNER=tt PDK_ROOT=${PDK_ROOT:-/kit} \
      bash benches/blocks/characterise.sh "$tmp/char" > "$tmp/char.out" 2> "$tmp/char.err"; echo $? )
}
for c in "5db" "7db 5db" "7db 7db" "  "; do
  st=$(CHANNELS="$c" char "$tmp/new.net")
  [ "$st" = 2 ] && grep -q CHANNELS "$tmp/char.err" && ok "characterise: CHANNELS='$c' is a usage error (exit 2)" \
    || ko "characterise: CHANNELS='$c' is a usage error (exit 2)" "exit $st: $(head -c 200 "$tmp/char.err")"
done
for w in 0 x 10; do
  st=$(CHANNELS=7db CHARACTERISE_WORKERS=$w char "$tmp/new.net")
  [ "$st" = 2 ] && ok "characterise: CHARACTERISE_WORKERS=$w is a usage error (exit 2)" \
    || ko "characterise: CHARACTERISE_WORKERS=$w is a usage error (exit 2)" "exit $st"
done
st=$(CHANNELS="3db 16db" char "$tmp/old.net")
[ "$st" = 1 ] && grep -q "ctle's ports" "$tmp/char.err" && [ ! -e "$tmp/char" ] \
  && ok "characterise: a ctle with the old ports fails before any run" \
  || ko "characterise: a ctle with the old ports fails before any run" "exit $st: $(head -c 200 "$tmp/char.err")"

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
