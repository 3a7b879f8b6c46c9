#!/usr/bin/env bash
# test_count_devices: benches/lane/count_devices.py (the lane's devices by block family, for its profile,
# docs/lane-profile.md): a hand-made netlist with known counts (two families, nested subcircuits, kit
# devices and plain elements, unequal counts so that a swapped column shows), and a call to a subcircuit that
# is not defined, a missing file and a missing top must fail. Prints one line a case and closes with
# "N passed, N failed"; exits non-zero on a failure.
set -uo pipefail
cd "$(dirname "$0")"
here=$PWD
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
pass=0; fail=0
miss() { echo "FAIL test_count_devices: $*"; fail=$(( fail + 1 )); }
ok() { echo "ok   test_count_devices: $*"; pass=$(( pass + 1 )); }
check() { local name=$1; shift; if "$@"; then ok "$name"; else miss "$name"; fi; }
py=${PYTHON:-python3}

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
