#!/usr/bin/env bash
# Design-time block decks: runs benches/unit/NAME.sp at one corner of the specification.
#   benches/unit/run.sh NAME [CORNER]      CORNER: tt (default), slow, slow_cold, fast
# The deck is written to build/unit/NAME/CORNER/deck.sp from: a header with the kit's corner models,
# temperature and the parameters vdd and vcc (the same corners as signoff/periodlock.limits.toml), every
# leaf block in circuits/ (slice.sp excluded), the kit's ESD models, and the unit deck itself.
# These decks are the designer's checks of one block; signoff's own benches are what sign off.
set -euo pipefail
name=${1:?usage: benches/unit/run.sh NAME [CORNER]}
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
deck_in=$root/benches/unit/$name.sp
[ -f "$deck_in" ] || { echo "no deck $deck_in" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  tt)        mos=tt; res=typ; cap=typ; hbt=typ; dio=tt; vdd=1.2;  vcc=2.5;   temp=25 ;;
  slow)      mos=ss; res=wcs; cap=wcs; hbt=wcs; dio=ss; vdd=1.14; vcc=2.375; temp=105 ;;
  slow_cold) mos=ss; res=wcs; cap=wcs; hbt=wcs; dio=ss; vdd=1.14; vcc=2.375; temp=-40 ;;
  fast)      mos=ff; res=bcs; cap=bcs; hbt=bcs; dio=ff; vdd=1.26; vcc=2.625; temp=-40 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
dir=$root/build/unit/$name/$corner
mkdir -p "$dir"
{
  echo "* unit deck $name at corner $corner"
  echo ".lib $models/cornerMOSlv.lib mos_$mos"
  echo ".lib $models/cornerRES.lib res_$res"
  echo ".lib $models/cornerCAP.lib cap_$cap"
  echo ".lib $models/cornerHBT.lib hbt_$hbt"
  echo ".lib $models/cornerDIO.lib dio_$dio"
  echo ".include $models/sg13g2_esd.lib"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".param vcc=$vcc"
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
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
