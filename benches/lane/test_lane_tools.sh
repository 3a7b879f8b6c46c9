#!/usr/bin/env bash
# test_lane_tools: benches/lane/nodesets.py (the powered start's nodesets from the held run's raw file) and
# benches/lane/count_devices.py (the lane's devices by block family, for its profile).
# nodesets.py: a small ngspice deck with known node voltages at its last point (dividers of a 1 V and a
# 3 V source, and a node inside a subcircuit) written binary and ascii: each node's line must carry its value
# at the last point (not the first: the sources step between the two), a branch current must not become a
# nodeset, and a missing file, a truncated binary file, a garbled header and a complex (ac) plot
# must fail with no output. count_devices.py: a hand-made netlist with known counts (two families, nested
# subcircuits, kit devices and plain elements, unequal counts so that a swapped column shows), and a call to
# a subcircuit that is not defined, a missing file and a missing top must fail.
# Needs ngspice on PATH (without it the nodesets cases fail). Prints one line a case and closes with
# "N passed, N failed"; exits non-zero on a failure.
set -uo pipefail
cd "$(dirname "$0")"
here=$PWD
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
pass=0; fail=0
miss() { echo "FAIL test_lane_tools: $*"; fail=$(( fail + 1 )); }
ok() { echo "ok   test_lane_tools: $*"; pass=$(( pass + 1 )); }
check() { local name=$1; shift; if "$@"; then ok "$name"; else miss "$name"; fi; }
py=${PYTHON:-python3}

# --- nodesets.py ---
cat > "$tmp/div.sp" <<'EOF'
* known node voltages: at 2 ns (the last point) v(a) = 1, v(m) = 0.25, v(b) = 3, v(x1.mid) = 2.25 (3 V over 1k, 1k, 2k)
.subckt half in out vss
R1 in mid 1k
R2 mid out 1k
.ends half
V1 a 0 PWL(0 0.5 1n 0.5 1.1n 1)
R1 a m 3k
R2 m 0 1k
V2 b 0 PWL(0 2 1n 2 1.1n 3)
X1 b c 0 half
R3 c 0 2k
.control
tran 10p 2n
write div_bin.raw
set filetype=ascii
write div_asc.raw
ac lin 3 1k 3k
write div_ac.raw
.endc
.end
EOF
(cd "$tmp" && ngspice -b div.sp > div.log 2>&1)
for kind in bin asc; do
  out=$("$py" "$here/nodesets.py" "$tmp/div_$kind.raw" 2> "$tmp/err_$kind")
  val() { sed -n "s/^\.nodeset v($1)=//p" <<< "$out"; }
  near() { awk -v a="$1" -v b="$2" 'BEGIN{ d = a - b; if (d < 0) d = -d; exit !(a != "" && d < 1e-6) }'; }
  check "$kind: v(a) = 1 at the last point" near "$(val a)" 1
  check "$kind: v(m) = 0.25" near "$(val m)" 0.25
  check "$kind: v(b) = 3" near "$(val b)" 3
  check "$kind: a subcircuit's node, v(x1.mid) = 2.25 (within 1e-6)" near "$(val x1.mid)" 2.25
  check "$kind: no branch current becomes a nodeset" bash -c '! grep -qi "branch" <<< "$1"' _ "$out"
done
check "a missing file fails" bash -c '! "$1" "$2" "$3/none.raw" > "$3/o1" 2>/dev/null && [ ! -s "$3/o1" ]' _ "$py" "$here/nodesets.py" "$tmp"
size=$(wc -c < "$tmp/div_bin.raw")
head -c $(( size - 100 )) "$tmp/div_bin.raw" > "$tmp/trunc.raw"
check "a truncated binary file fails with no output" bash -c '! "$1" "$2" "$3/trunc.raw" > "$3/o2" 2>/dev/null && [ ! -s "$3/o2" ]' _ "$py" "$here/nodesets.py" "$tmp"
sed '0,/^Flags:/s/^Flags:/Flogs:/' "$tmp/div_asc.raw" > "$tmp/garbled.raw"
check "a garbled header fails" bash -c '! "$1" "$2" "$3/garbled.raw" > /dev/null 2>&1' _ "$py" "$here/nodesets.py" "$tmp"
check "a complex (ac) plot fails" bash -c '! "$1" "$2" "$3/div_ac.raw" > /dev/null 2>&1' _ "$py" "$here/nodesets.py" "$tmp"

# --- count_devices.py ---
cat > "$tmp/cells.sp" <<'EOF'
* two kit MOS, one HBT, one kit resistor and one plain C in "inv2"; three HBTs and two plain R in "amp"
.subckt inner a y vdd vss
XMn y a vss vss sg13_lv_nmos w=1u l=0.13u
XMp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inner
.subckt inv2 a y vdd vss
Xi a y vdd vss inner
XQ vdd a y vss npn13G2 Nx=1
XR y vss vss rppd w=1u l=2u
C1 y vss 1f
.ends inv2
.subckt amp i o vcc vss
XQ1 o i e vss npn13G2 Nx=1
XQ2 o i e vss npn13G2 Nx=2
XQ3 e i vss vss npn13G2 Nx=1
R1 vcc o 1k
R2 vcc e 2k
.ends amp
EOF
cat > "$tmp/top.sp" <<'EOF'
.subckt slice a y vcc vdd vss
Xa a m vcc vss amp
Xb m n vdd vss inv2
Xc n y vdd vss inv2
Cw m vss 10f
.ends slice
EOF
out=$("$py" "$here/count_devices.py" "$tmp/cells.sp" "$tmp/top.sp" 2> "$tmp/cerr")
row() { sed -n "s/^$1 //p" <<< "$out"; }
check "inv2: 2 instances, 4 MOS, 2 HBT, 2 R, 2 C" [ "$(row inv2)" = "2 4 2 2 2 0 0" ]
check "amp: 1 instance, 0 MOS, 3 HBT, 2 R, 0 C" [ "$(row amp)" = "1 0 3 2 0 0 0" ]
check "the top's own C counted apart" [ "$(row '(elements at the top)')" = "1 0 0 0 1 0 0" ]
check "totals" [ "$(row total)" = "4 4 5 4 3 0 0" ]
printf '.subckt slice a vss\nXz a vss nosuchcell\n.ends slice\n' > "$tmp/bad.sp"
check "a call to an undefined subcircuit fails" bash -c '! "$1" "$2" "$3/cells.sp" "$3/bad.sp" > /dev/null 2>&1' _ "$py" "$here/count_devices.py" "$tmp"
check "a missing file fails" bash -c '! "$1" "$2" "$3/none.sp" "$3/top.sp" > /dev/null 2>&1' _ "$py" "$here/count_devices.py" "$tmp"
check "a missing top fails" bash -c '! "$1" "$2" "$3/cells.sp" "$3/cells.sp" > /dev/null 2>&1' _ "$py" "$here/count_devices.py" "$tmp"

echo "$pass passed, $fail failed"
(( fail == 0 ))
