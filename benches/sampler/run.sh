#!/usr/bin/env bash
# sampler: the data sampler's setup plus hold for a 100 mVppd step at one corner (a signoff command bench,
# row sampler_aperture; cells sampler, clkbuf, div2, demux12, bias).
#   bash benches/sampler/run.sh          signoff/periodlock.toml: every block from $SIGNOFF_NETLIST (the
#                                        sampler is its extraction there, through its layout key)
#   bash benches/sampler/run.sh drawn    signoff/sampler.toml (row sampler_drawn_aperture): $SIGNOFF_NETLIST
#                                        holds the drawn sampler alone; clkbuf, div2, demux12 and bias, none
#                                        of them drawn, come from their schematics in circuits/, written with
#                                        it into $SIGNOFF_DIR/netlist.sp (as benches/rotator/table.sh does
#                                        with ROTATOR_LOADS=schematics)
#
# Runs benches/sampler/sampler.sp (its header gives the stimulus, the loads and the criterion: a 10 %
# clock-to-Q push-out, by bisection) in $SIGNOFF_DIR through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one
# ngspice thread, Sparse. The bisection's trials that never cross leave the measure `tq` out of interval;
# those lines, and only those, are expected in the log (any other error fails the bench).
# Prints: setup_hold_ps, setup_ps, hold_ps, tcq_ref_ps. Exits non-zero when ngspice fails, reports another
# error, a bracket of the search does not hold, or a figure is missing.
set -euo pipefail
: "${SIGNOFF_DIR:?run by signoff: SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?run by signoff: SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?run by signoff: SIGNOFF_NETLIST is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$PWD
[ -f "$root/benches/blocks/lib.sh" ] || { echo "sampler: run from the project's root" >&2; exit 2; }
. "$root/benches/blocks/lib.sh"
below_lane   # the lane is the sign-off run's longest path (benches/blocks/lib.sh)
case ${1:-} in
  "") ;;
  drawn)
    mkdir -p "$SIGNOFF_DIR"
    { cat "$SIGNOFF_NETLIST"
      for c in clkbuf div2 demux12 bias; do
        grep -qi "^\.subckt $c " "$SIGNOFF_NETLIST" && continue
        [ -s "$root/circuits/$c.sp" ] || die "no schematic circuits/$c.sp"
        echo "* $c: circuits/$c.sp (schematic; added by benches/sampler/run.sh drawn)"
        cat "$root/circuits/$c.sp"
      done; } > "$SIGNOFF_DIR/netlist.sp.new"
    mv "$SIGNOFF_DIR/netlist.sp.new" "$SIGNOFF_DIR/netlist.sp"
    export SIGNOFF_NETLIST=$SIGNOFF_DIR/netlist.sp ;;
  *) die "unknown argument '$1' (only 'drawn')" ;;
esac
for c in sampler clkbuf div2 demux12 bias; do
  grep -qi "^\.subckt $c " "$SIGNOFF_NETLIST" || die "$SIGNOFF_NETLIST holds no subcircuit $c"
done
d=$SIGNOFF_DIR/sampler
deck_prepare "$root/benches/sampler/sampler.sp" "$d" "$SIGNOFF_HEADER"
deck_op_nodesets "$d"   # the operating point once; every trial starts from it (sampler.sp's first pass)
deck_run "$d" 'measure +tq +when\(WHEN\) : out of interval'
[ "$(fig "$d/run.log" sampler_search_ok)" = 1 ] || die "a search's bracket did not hold (see $d/run.log)"
for f in setup_hold_ps setup_ps hold_ps tcq_ref_ps; do
  echo "$f = $(fig "$d/run.log" "$f")"
done
