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
# A deck that writes vterm.raw also gets the terminal-voltage check: it must write vterm.listing (`listing e`,
# ngspice's expanded netlist) and vterm.devices (glob patterns of the instances to judge) beside it, and
# build/tools/mosv judges each sg13_lv device's own terminal voltages (|Vgs|, |Vgd|, |Vgb|, |Vds|, |Vdb|,
# |Vsb|) against the kit's rating, with the time spent above it; the rating is read from the kit's sg13_lv
# model cards ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib: VGS_MAX, VGD_MAX,
# VGB_MAX, VDS_MAX, VDB_MAX, VSB_MAX, the safe-operating-area limits that the cards' SWSOA switch would
# report; 1.6 V each in this kit; the SG13G2 Process Specification, sections 2.1 and 2.2, rates the 1.2 V
# devices' VGS at 1.65 V at 125 C and gives BVDSS at least 2.0 V). The node extremes of vterm.nodes
# (build/tools/vterm) are printed beside, for reference: a node against the rails is no device's voltage.
# These decks are the designer's checks of one block; signoff's own benches are what sign off.
set -euo pipefail
name=${1:?usage: benches/unit/run.sh NAME [CORNER]}
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
deck_in=$root/benches/unit/$name.sp
[ -f "$deck_in" ] || { echo "no deck $deck_in" >&2; exit 2; }
vterm=$root/build/tools/vterm   # checked before the run, which can take minutes
mosv=$root/build/tools/mosv
for t in "$vterm" "$mosv"; do [ -x "$t" ] || { echo "unit: $t is missing: run 'make tools' first" >&2; exit 1; }; done
: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
# the sg13_lv devices' rating: every *_MAX of the kit's lv cards, which must all be one number
card=$models/sg13g2_moslv_parm.lib
soa=$(grep -oE '\b(VGS|VGD|VGB|VDS|VDB|VSB)_MAX *= *[0-9.]+([eE][-+]?[0-9]+)?' "$card" 2>/dev/null || true)
soa_names=$(sed 's/_MAX.*//' <<< "$soa" | sort -u | wc -l)
mos_max=$(sed 's/.*= *//' <<< "$soa" | sort -u)
if [ "$soa_names" != 6 ] || [ -z "$mos_max" ] || [ "$(wc -l <<< "$mos_max")" != 1 ]; then
  echo "unit: $card does not give one rating for VGS/VGD/VGB/VDS/VDB/VSB_MAX (found: $(tr '\n' ' ' <<< "$soa"))" >&2; exit 1
fi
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
rm -f "$dir"/vterm.raw "$dir"/vterm.nodes "$dir"/vterm.listing "$dir"/vterm.devices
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
# terminal-voltage check: a deck that writes vterm.raw (one transient, binary), vterm.listing and
# vterm.devices gets each judged sg13_lv device's terminal voltages against the rating (mosv), and the
# highest and lowest of the nodes of vterm.nodes (vterm, for reference)
rm -f vterm.txt
if [ -e vterm.nodes ] || [ -e vterm.raw ] || [ -e vterm.listing ] || [ -e vterm.devices ]; then
  "$mosv" vterm.raw vterm.listing vterm.devices --max "$mos_max" > vterm.txt \
    || { echo "terminal-voltage check (mosv) failed: $dir" >&2; exit 1; }
  echo "# node extremes (vterm, for reference; the rating is judged per device above):" >> vterm.txt
  "$vterm" vterm.raw vterm.nodes "$vdd" >> vterm.txt || { echo "vterm check failed: $dir" >&2; exit 1; }
  cat vterm.txt
  rm -f vterm.raw vterm.listing   # up to some hundred MB; vterm.txt keeps the result
fi
