#!/usr/bin/env bash
# rotator: the phase rotator's code-to-phase table, steps and INL at one corner or mismatch sample (a signoff
# command bench; signoff/periodlock.toml lists the cells that its deck holds).
#
# Runs benches/rotator/table.sh in $SIGNOFF_DIR (rotator 0 with its real load and the divider chain, all 64
# codes in one transient; see its header and that of benches/rotator/table.sp), then build/tools/inl on the
# table it wrote, once for the rising crossing and once for the falling one.
# Prints, for the rising crossing of ck0p - ck0n (the data samplers' clock edge; the rows judge these):
#   monotonic_steps, max_step_ps, max_step_code, min_step_ps, dnl_ps, inl_ps, inl_code, inl_signed_ps, span_ps
# the same for the falling crossing (the ckn samplers' edge) as fall_monotonic_steps, fall_max_step_ps, ...;
# delay_code0_ps (code 0's rising crossing after ph0's); and table.sh's repeat_ps, clock_runts,
# divider_slips (with each clock's edges and bad periods), ivcc_ma, ivdd_ma, cpu_s.
# Divider slips: no row of the specification holds them, and the locked rows cannot gain one, so a slip or a
# runt fails the bench: it prints every figure and then exits 1, which leaves each rotator row of this run
# unmeasured, and so failed, rather than met beside a divider that lost a word. Any other failure (ngspice,
# a missing tool or file, an unparsed figure) exits 1 as well.
#
# Figures (schematic; signoff sim signoff/periodlock.toml rotator, commit 5bed3c6's bench; rising crossing,
# then falling; steps and INL in ps; CPU s of ngspice on this shared machine):
#   corner     monotonic  max / min step       INL          fall: max / min   INL    code 0  slips  CPU
#   tt         64 / 64    8.69 / 4.14          3.26 (2.57)  8.56 / 4.83       2.62   47.4    0      1210
#   slow       64 / 64    7.68 / 4.61          2.61 (1.93)  7.54 / 5.13       2.02   57.5    0      1167
#   slow_cold  64 / 64    7.96 / 4.54          2.72 (2.01)  7.78 / 5.07       2.06   53.3    0      1161
#   fast       64 / 64    9.26 / 3.74          3.93 (3.94)  9.23 / 4.47       3.27   38.5    0      1646
#   tt seed 1  64 / 64    8.83 / 4.16          2.85         8.77 / 4.73       3.21   46.9    0      1199
# (tt seed 1: the first of the 8 fixed-seed mismatch samples of rotator_inl_mismatch, the kit's mismatch
# models; the other seven have not been run.)
# The worst INL is at code 0 or 1, the first codes after the start from the operating point: code 0 measured
# again at the end of the same run reads 0.74 to 0.84 ps later (repeat_ps; its falling crossing as much
# earlier), and in brackets is the INL with that code 0, worked out by hand from the run's raw file. Every
# divider counted every edge (no bad period) across all the code steps at the four corners. settle_ps 0.047
# to 0.052. The run takes 1160 to 1650 CPU s, over the 300 s aimed at (benches/rotator/table.sp says why
# each code is held 1.6 ns).
set -euo pipefail
. "$PWD/benches/blocks/lib.sh"
below_lane   # the lane is the sign-off run's longest path (benches/blocks/lib.sh)
signoff_env
root=$PWD
inl=$root/build/tools/inl
[ -x "$inl" ] || { echo "rotator: $inl is missing: run 'make tools' first" >&2; exit 1; }

bash "$root/benches/rotator/table.sh" "$SIGNOFF_DIR" > "$SIGNOFF_DIR/table.txt"
"$inl" "$SIGNOFF_DIR/rotator_table.txt" > "$SIGNOFF_DIR/inl_rise.txt"
"$inl" "$SIGNOFF_DIR/rotator_table.txt" --column fall > "$SIGNOFF_DIR/inl_fall.txt"

fig() {   # $1 file, $2 figure: its value, or the bench fails
  local v; v=$(sed -n "s/^$2 = //p" "$1")
  [[ $v =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || { echo "rotator: $1 holds no number for $2" >&2; exit 1; }
  echo "$v"
}
for k in monotonic_steps max_step_ps max_step_code min_step_ps dnl_ps inl_ps inl_code inl_signed_ps span_ps; do
  echo "$k = $(fig "$SIGNOFF_DIR/inl_rise.txt" "$k")"
done
for k in monotonic_steps max_step_ps max_step_code min_step_ps dnl_ps inl_ps inl_code inl_signed_ps span_ps; do
  echo "fall_$k = $(fig "$SIGNOFF_DIR/inl_fall.txt" "$k")"
done
d0=$(awk '!/^#/ && $1 == 0 {print $2}' "$SIGNOFF_DIR/rotator_table.txt")
[ -n "$d0" ] || { echo "rotator: the table has no code 0" >&2; exit 1; }
echo "delay_code0_ps = $d0"
for k in repeat_ps clock_runts divider_slips ck0_edges ck0_bad div2_i_edges div2_i_bad div2_q_edges \
         div2_q_bad cks_edges cks_bad ck250_edges ck250_bad ivcc_ma ivdd_ma cpu_s; do
  echo "$k = $(fig "$SIGNOFF_DIR/table.txt" "$k")"
done

slips=$(fig "$SIGNOFF_DIR/table.txt" divider_slips); runts=$(fig "$SIGNOFF_DIR/table.txt" clock_runts)
if (( slips > 0 || runts > 0 )); then
  echo "rotator: $slips divider slips and $runts clock runts across the code steps (see $SIGNOFF_DIR/rotator_slips.txt)" >&2
  exit 1
fi
