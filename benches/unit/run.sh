#!/usr/bin/env bash
# Design-time block decks: runs benches/unit/NAME.sp at one corner of the specification.
#   benches/unit/run.sh NAME [CORNER]      CORNER: tt (default), slow, slow_cold, fast
#   VDD=1.14 benches/unit/run.sh NAME CORNER   the same corner with vdd set to VDD (e.g. 5 % low at tt)
# The deck is written to build/unit/NAME/CORNER/deck.sp (CORNER-vddVDD/ with VDD set) from: a header with
# the kit's corner models (sg13_lv and sg13_hv MOS, resistors, capacitors, HBT, diodes), temperature,
# the parameters vdd and vcc (the same corners as
# signoff/periodlock.limits.toml) and the parameter cnr, the corner's number (0 tt, 1 slow, 2 slow_cold,
# 3 fast), which decks use to pick corner-dependent stimulus; every leaf block in circuits/ (slice.sp
# excluded), the kit's ESD models, and the unit deck itself.
# A deck that writes vterm.raw and vterm.nodes also gets the terminal-voltage check (build/tools/vterm).
# These decks are the designer's checks of one block; signoff's own benches are what sign off.
set -euo pipefail
name=${1:?usage: benches/unit/run.sh NAME [CORNER]}
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
deck_in=$root/benches/unit/$name.sp
[ -f "$deck_in" ] || { echo "no deck $deck_in" >&2; exit 2; }
vterm=$root/build/tools/vterm   # checked before the run, which can take minutes
[ -x "$vterm" ] || { echo "unit: $vterm is missing: run 'make tools' first" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  tt)        cnr=0; mos=tt; res=typ; cap=typ; hbt=typ; dio=tt; vdd=1.2;  vcc=2.5;   temp=25 ;;
  slow)      cnr=1; mos=ss; res=wcs; cap=wcs; hbt=wcs; dio=ss; vdd=1.14; vcc=2.375; temp=105 ;;
  slow_cold) cnr=2; mos=ss; res=wcs; cap=wcs; hbt=wcs; dio=ss; vdd=1.14; vcc=2.375; temp=-40 ;;
  fast)      cnr=3; mos=ff; res=bcs; cap=bcs; hbt=bcs; dio=ff; vdd=1.26; vcc=2.625; temp=-40 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
sub=$corner
if [ -n "${VDD:-}" ]; then
  [[ $VDD =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "VDD must be a number of volts, not '$VDD'" >&2; exit 2; }
  vdd=$VDD; sub=$corner-vdd$VDD
fi
dir=$root/build/unit/$name/$sub
mkdir -p "$dir"
rm -f "$dir"/vterm.raw "$dir"/vterm.nodes
{
  echo "* unit deck $name at corner $corner, vdd $vdd V"
  echo ".lib $models/cornerMOSlv.lib mos_$mos"
  echo ".lib $models/cornerMOShv.lib mos_$mos"
  echo ".lib $models/cornerRES.lib res_$res"
  echo ".lib $models/cornerCAP.lib cap_$cap"
  echo ".lib $models/cornerHBT.lib hbt_$hbt"
  echo ".lib $models/cornerDIO.lib dio_$dio"
  echo ".include $models/sg13g2_esd.lib"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".param vcc=$vcc"
  echo ".param cnr=$cnr"
  for f in "$root"/circuits/*.sp; do
    [ -e "$f" ] || continue
    [ "$(basename "$f")" = slice.sp ] && continue
    echo ".include $f"
  done
  sed "s|\$ROOT|$root|g" "$deck_in"
} > "$dir/deck.sp"
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for o in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi"
  done
} > "$dir/.spiceinit"
cd "$dir"
ngspice -b deck.sp > run.log 2>&1 || { tail -n 30 run.log >&2; echo "ngspice failed: $dir/run.log" >&2; exit 1; }
# an analysis that ngspice aborted inside a control block still exits 0: fail on it
if grep -q "simulation(s) aborted\|Timestep too small" run.log; then
  grep -v "Reference value" run.log | grep -m 3 "aborted\|Timestep too small" >&2
  echo "ngspice aborted an analysis: $dir/run.log" >&2; exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
# terminal-voltage check: a deck that writes vterm.raw (one transient, binary) and vterm.nodes (the CMOS
# nodes to check) gets the highest and lowest of those nodes and the largest terminal-pair voltage
rm -f vterm.txt
if [ -e vterm.nodes ] || [ -e vterm.raw ]; then
  "$vterm" vterm.raw vterm.nodes "$vdd" > vterm.txt || { echo "vterm check failed: $dir" >&2; exit 1; }
  cat vterm.txt
  rm -f vterm.raw   # up to some hundred MB; vterm.txt keeps the result
fi
