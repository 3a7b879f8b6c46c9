#!/usr/bin/env bash
# rotator: the phase rotator's code-to-phase table, steps and INL at one corner or mismatch sample (a signoff
# command bench; signoff/periodlock.toml lists the cells that its deck holds).
#   bash benches/rotator/run.sh          signoff/periodlock.toml: every block from $SIGNOFF_NETLIST
#   bash benches/rotator/run.sh drawn    signoff/rotator.toml: $SIGNOFF_NETLIST holds the drawn rotator alone,
#                                        and the blocks around it come from their schematics (table.sh)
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
# Figures (the extracted rotator with its couplings under 0.2 fF grounded, signoff/periodlock.toml; the tree
# of commit e68ce6e, with the bias block's compensated loop and the PMOS iref source; `signoff sim
# signoff/periodlock.toml rotator --corner C --samples 0 -j 1`, one corner a run, two runs at once on the
# shared machine at a load of 7 to 9; each code held 806.25 ps and the codes 8k + 1 1206.25 ps, rising
# crossing unless said; steps and INL in ps; CPU s of ngspice, this bench at nice 10):
#   corner     monotonic  max / min step   INL (fall)     code 0 again  slips  CPU
#   tt         64 / 64    8.17 / 4.70      2.74 (3.22)    -0.99         0      321
#   slow       64 / 64    7.84 / 4.98      2.39 (5.19)    -0.75         0      264
#   slow_cold  64 / 64    7.56 / 5.04      2.14 (3.68)    -1.14         0      340
#   fast       64 / 64    9.00 / 4.23      3.17 (3.51)    -1.16         0      402
#   2 samples  64 / 64    8.13 to 8.28 max 3.10 to 3.28   -1.03 to -1.02 0     284 to 300
# (the samples: `--corner tt --samples 2 -j 2`, the kit's mismatch models, falling INL 4.13 and 2.98; tt ran
# again beside them in 292 CPU s with the same table to 0.0001 ps: the CPU seconds move by 10 % with the load)
# Against the tree of commit 005f7b8 (the bias block before its compensation, ideal iref, Sparse's default
# pivots), run the same way: tt 8.18 / 4.71, INL 2.70 (3.11), 289.5 CPU s; fast 8.99 / 4.23, 3.17 (3.45),
# 465 CPU s; every code within 0.05 ps rising and 0.16 ps falling at tt, 0.02 and 0.08 ps at fast (the
# changes to the bias block, c2mos and the iref source between the trees; Sparse's pivots alone moved no code
# by 0.0001 ps at fast or slow, benches/rotator/table.sp). The clean-clone
# `.ci/run` of commit 1931a6b, nice 10 beside the four lanes, took 385 / 520 / 476 / 648 CPU s at tt / slow /
# slow_cold / fast and 405 to 490 s in the 8 mismatch samples (rotator_inl_mismatch at tt, the kit's
# mismatch models): there the samples' largest steps were 8.09 to 8.57 and their INL 2.71 to 3.32 (commit
# f1442cf). `drawn` (signoff/rotator.toml, Magic's netlist itself), the tree of commit e68ce6e at tt: 8.17 /
# 4.68, INL 2.65 (3.14), code 0 again -0.99, no slip, 443 CPU s. The schematic's figures stand in
# docs/datasheet.md, "Drawn rotator". "code 0 again" is
# repeat_ps: code 0 measured again after the second wrap, against its first measurement from the operating
# point (the HBTs' self-heating settles over the first nanoseconds). The table stays above the 300 CPU s
# aimed at except at slow (signoff/pending, rotator_table_cpu; benches/rotator/table.sp says why a code is
# held 806.25 ps). The block characterisation runs the same table without the divider chain (table.sh's
# mode nochain): 225 CPU s at tt and 254 s at fast on the same tree, nice 0.
set -euo pipefail
case ${1:-} in
  "") ;;
  drawn) export ROTATOR_LOADS=schematics ;;
  *) echo "rotator: unknown argument '$1' (only 'drawn')" >&2; exit 2 ;;
esac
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
