#!/usr/bin/env bash
# lane: the whole transistor lane at one corner (a signoff command bench).
#
# far-end model (benches/models/tx.sp, PRBS7 at 10 Gb/s) -> channel (benches/models/channel.sp) -> the slice
# (circuits/slice.sp: every leaf block of the data path as transistors, from the receive pads to the CMOS 1:5
# outputs) fed by the eight bench phases (benches/models/phases.sp) and iref. The 80 outputs are sampled at
# 250 MHz and compared with the bits that were sent, after finding the latency (build/tools/bitcheck): the
# 40 data outputs bit by bit, and the 40 edge outputs (edge bit i sampled between data bits i and i+1)
# wherever the two sent bits around them are equal; at a transition an edge bit may be either value.
#
# Rotator codes: set by this bench for now (the logic finds them in a later part). The code below (8) was
# chosen from the delays of the clock path against the data's arrival at typical, before any lane run
# with every block powered (docs/datasheet.md, "Rotator code of the lane bench"); the bench prints the
# measured sampling_offset_ps to check it. LANE_CODE overrides it for design-time trials.
#
# Prints: errors and bits (data and edge outputs together), and apart: data_errors, data_bits, edge_errors,
# edge_bits, edge_transitions / edge_late (edge bits at a transition, and those of them that took the later
# bit: where the edge samplers sit against the crossing); undecided; eye_width_ui (at the data-sampler
# input, 0 V threshold, over the compared window), eye_centre_ps, sampling_offset_ps; energy_pj_per_bit
# (both supplies' mean power over the compared window / 10 Gb/s), ivcc_ma, ivdd_ma. Exits non-zero when a
# simulation or a measurement fails.
set -euo pipefail
: "${SIGNOFF_DIR:?run by signoff: SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?run by signoff: SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?run by signoff: SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?}" ; : "${SIGNOFF_VCC:?}"
root=$PWD
tools=$root/build/tools
for t in bitcheck eyewidth prbspwl; do
  [ -x "$tools/$t" ] || { echo "lane: $tools/$t is missing: run 'make tools' first" >&2; exit 1; }
done

# Run size, by count.
ui_ps=100
words=5                  # 250 MHz words compared, 40 data bits each: 200 bits
# Compared: the words whose ck250 edge falls in [skip, skip + words x 4 ns]: exactly 5 edges of the 4 ns word
# clock whatever its phase. Start-up: in the code-8 runs of commit 4b21235 (36 ns, schematic, every corner)
# the word on the edge near 10 ns held 2 errors at tt, 1 at slow and 2 at slow_cold (bits sampled in the
# first ~9 ns, while the bias settles) and every later word was right; that edge fell at 9.3 (tt),
# 10.4 (slow), 10.7 (slow_cold) and 8.7 ns (fast), so the window starts at 12 ns.
skip_ps=12000
word_ps=4000
cmp_end_ps=$(( skip_ps + words * word_ps ))
tail_ps=1500             # the last word is read 1 ns after its edge (bitcheck --delay), 0.5 ns before the end
tstop_ps=$(( cmp_end_ps + tail_ps ))
nbits=$(( tstop_ps / ui_ps + 8 ))
code=${LANE_CODE:-8}
tup_ns=1                 # power-up ramp of the supplies
rst_ns=4                 # rstn low until then (div5 reset)

dir=$SIGNOFF_DIR
cd "$dir"

# Rotator code lines for code c: octant k = c div 8, m = c mod 8; A holds phase k or k+1 (the even one),
# B the odd one; B's weight in eighths is m in an even octant and 8 - m in an odd one.
code_lines() {   # $1 rotator index, $2 code
  local r=$1 c=$(( ($2 + 8 * $1) % 64 )) k m a b w i
  k=$(( c / 8 )); m=$(( c % 8 ))
  if (( k % 2 == 0 )); then a=$(( k / 2 )); b=$(( k / 2 )); w=$m
  else a=$(( ((k + 1) / 2) % 4 )); b=$(( (k - 1) / 2 )); w=$(( 8 - m )); fi
  for i in 0 1 2 3; do
    echo "Rr${r}sa$i r${r}sa$i $( ((i == a)) && echo vddl || echo vss ) 1k"
    echo "Rr${r}sb$i r${r}sb$i $( ((i == b)) && echo vddl || echo vss ) 1k"
  done
  for i in 0 1 2 3 4 5 6 7; do
    echo "Rr${r}t$i r${r}t$i $( ((i < w)) && echo vddl || echo vss ) 1k"
  done
}

"$tools/prbspwl" --prbs 7 --bits "$nbits" --ui "${ui_ps}e-12" --ramp 50e-12 > din.pwl

ports="padp padn ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n"
for r in 0 1 2 3; do
  for i in 0 1 2 3; do ports+=" r${r}sa$i"; done
  for i in 0 1 2 3; do ports+=" r${r}sb$i"; done
  for i in 0 1 2 3 4 5 6 7; do ports+=" r${r}t$i"; done
done
ports+=" iref rstn"
for i in $(seq 0 39); do ports+=" d$i"; done
for i in $(seq 0 39); do ports+=" e$i"; done
ports+=" ck250 vccl vddl vss"   # supply nodes not named vcc/vdd: see the note at the supplies
# the vectors the measures read: the word clock, the data bus, rotator 0's clock and the 80 outputs
kept="ck250 v(xslice.dbp) v(xslice.dbn) v(xslice.ck0p) v(xslice.ck0n)"
for i in $(seq 0 39); do kept+=" d$i"; done
for i in $(seq 0 39); do kept+=" e$i"; done

{
  echo "* periodlock lane at corner ${SIGNOFF_CORNER:-?}: PRBS7 at 10 Gb/s, code $code"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/circuits/slice.sp"
  echo ".include $root/benches/models/tx.sp"
  echo ".include $root/benches/models/channel.sp"
  echo ".include $root/benches/models/phases.sp"
  echo
  echo "* power-up: every supply, iref and the far end's common mode ramp from 0 V over ${tup_ns} ns, so that"
  echo "* the operating point at t = 0 is the unpowered circuit (the powered one's operating point does not"
  echo "* converge; docs/failures/lane-operating-point.md). Supplies are ideal sources behind 0.2 ohm."
  echo "* The supply nodes are vccl and vddl: a top-level node named like the header's .param vdd reached the"
  echo "* slice's blocks as a separate node '{vdd}' (ngspice's parameter pass), leaving the CMOS unpowered"
  echo "* (docs/failures/lane-vdd-node-name.md)."
  echo "Vvcc vcc_s 0 PWL(0 0 ${tup_ns}n {vcc})"
  echo "Rvcc vcc_s vccl 0.2"
  echo "Vvdd vdd_s 0 PWL(0 0 ${tup_ns}n {vdd})"
  echo "Rvdd vdd_s vddl 0.2"
  echo "Iref vccl iref PWL(0 0 ${tup_ns}n 100u)"
  echo "Vrst rstn_s 0 PWL(0 0 ${rst_ns}n 0 ${rst_ns}.05n {vdd})"
  echo "Rrst rstn_s rstn 1k"
  echo
  echo "* far end and channel"
  echo "Vdin din 0 PWL("
  sed 's/^/+ /' din.pwl
  echo "+ )"
  echo "Xtx din txp txn 0 tx tup=${tup_ns}n"
  echo "Xch txp txn padp padn 0 channel"
  echo
  echo "* the eight phases"
  echo "Xph ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vccl 0 phases"
  echo
  echo "* rotator codes: static lines tied to vddl or vss through 1 kohm, as a CMOS driver holding them"
  for r in 0 1 2 3; do code_lines "$r" "$code"; done
  echo
  echo "* the slice"
  echo "Xslice $ports slice"
  echo "Vss vss 0 0"
  echo
  echo ".control"
  echo "set num_threads=1"
  # Only the vectors that the measures read are kept: with every node kept, a run held about 5 GB, and four
  # corners at once ran the machine out of memory (docs/failures/lane-memory.md).
  echo "save $kept i(Vvcc) i(Vvdd)"
  echo "tran 1p ${tstop_ps}p 0 2p"
  echo "meas tran ivcc avg i(Vvcc) from=${skip_ps}p to=${cmp_end_ps}p"
  echo "meas tran ivdd avg i(Vvdd) from=${skip_ps}p to=${cmp_end_ps}p"
  echo "echo \"lane_ivcc_a = \$&ivcc\""
  echo "echo \"lane_ivdd_a = \$&ivdd\""
  echo "write lane.raw $kept"
  echo ".endc"
  echo ".end"
} > lane.sp

{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for o in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi"
  done
  # KLU for the lane's large matrix. Its weakness with HBT operating points does not bear here (the lane's
  # operating point is the unpowered circuit); it gave the same figures as Sparse on the c2mos unit deck.
  # Its speed against Sparse on the whole lane with every block powered has not been measured.
  echo "option klu"
} > .spiceinit

ngspice -b lane.sp > lane.log 2>&1 || { tail -n 40 lane.log >&2; echo "lane: ngspice failed" >&2; exit 1; }
grep -qi "error" lane.log && grep -i "error" lane.log | grep -vi "reltol\|abstol" >&2 && { echo "lane: ngspice reported an error" >&2; exit 1; }
[ -s lane.raw ] || { echo "lane: no raw file" >&2; exit 1; }

ivcc=$(sed -n 's/^lane_ivcc_a = //p' lane.log); ivdd=$(sed -n 's/^lane_ivdd_a = //p' lane.log)
[ -n "$ivcc" ] && [ -n "$ivdd" ] || { echo "lane: supply-current measures missing" >&2; exit 1; }

from=${skip_ps}e-12; to=${cmp_end_ps}e-12
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')
"$tools/bitcheck" lane.raw --clock ck250 --vth "$half" --bits d0:d39 --edges e0:e39 --from "$from" --to "$to" \
  --prbs 7 > bitcheck.txt
"$tools/eyewidth" lane.raw "v(xslice.dbp)" "v(xslice.dbn)" --ui "${ui_ps}e-12" --from "$from" --to "$to" \
  --clock "v(xslice.ck0p),v(xslice.ck0n)" > eye.txt
fig() {   # $1 file, $2 figure: its value, or the bench fails
  local v; v=$(sed -n "s/^$2 = //p" "$1"); [ -n "$v" ] || { echo "lane: $1 holds no $2" >&2; exit 1; }
  echo "$v"
}
de=$(fig bitcheck.txt errors); db=$(fig bitcheck.txt bits); ee=$(fig bitcheck.txt edge_errors); eb=$(fig bitcheck.txt edge_bits)
echo "errors = $(( de + ee ))"
echo "bits = $(( db + eb ))"
echo "data_errors = $de"
echo "data_bits = $db"
echo "edge_errors = $ee"
echo "edge_bits = $eb"
for f in edge_transitions edge_late edge_undecided undecided offset words; do v=$(fig bitcheck.txt $f); echo "$f = $v"; done
for f in eye_width_ui eye_centre_ps eye_crossings clock_phase_ps sampling_offset_ps; do v=$(fig eye.txt $f); echo "$f = $v"; done
awk -v ic="$ivcc" -v id="$ivdd" -v vc="$SIGNOFF_VCC" -v vd="$SIGNOFF_VDD" 'BEGIN{
  ic = -ic; id = -id;                       # source currents flow out of the + terminal
  p = ic * vc + id * vd;                    # W
  printf "ivcc_ma = %.3f\nivdd_ma = %.3f\npower_mw = %.2f\nenergy_pj_per_bit = %.3f\n", ic*1e3, id*1e3, p*1e3, p/10e9*1e12 }'
