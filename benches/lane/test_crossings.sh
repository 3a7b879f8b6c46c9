#!/usr/bin/env bash
# test_crossings: benches/lane/crossings.py on made-up waveforms with known answers.
#   1. a 2.5 GHz sine against itself 0.3 ps later, on other time points: max |dt| 0.3 ps (to 0.01 ps, the
#      linear interpolation's error on 0.5 ps points), mean +0.3, nothing unmatched;
#   2. the same against a copy held high from one positive half-period to the next (the falling and the rising
#      crossing between them gone): 2 unmatched;
#   3. a file with a bad line, and a missing file: exit 1.
# Prints one line a case and closes with "N passed, N failed"; exits non-zero on a failure.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
pass=0; fail=0
miss() { echo "FAIL test_crossings: $*"; fail=$(( fail + 1 )); }
ok() { echo "ok   test_crossings: $*"; pass=$(( pass + 1 )); }
python3 - "$tmp" <<'EOF'
import math, sys
d = sys.argv[1]
f = 2.5e9
def wave(path, shift, step, flat=None):
    with open(path, "w") as out:
        n = int(4e-9 / step)
        for k in range(n + 1):
            t = k * step
            v = 0.2 * math.sin(2 * math.pi * f * (t - 37e-12 - shift))
            if flat and flat[0] <= t <= flat[1]:
                v = 0.2
            out.write(f"{t:.15e} {v / 2:.9e} {-v / 2:.9e}\n")
wave(f"{d}/a.txt", 0.0, 0.5e-12)
wave(f"{d}/b.txt", 0.3e-12, 0.37e-12)
wave(f"{d}/c.txt", 0.0, 0.5e-12, flat=(1.287e-9, 1.687e-9))
with open(f"{d}/bad.txt", "w") as out:
    out.write("0 0 0\n1e-12 0.1\n")
EOF
val() { sed -n "s/^$1 = //p" <<< "$out"; }
out=$(python3 "$here/crossings.py" "$tmp/a.txt" "$tmp/b.txt") || out=""
if awk -v m="$(val max_abs_dt_ps)" -v a="$(val mean_dt_ps)" 'BEGIN{ exit !(m > 0.29 && m < 0.31 && a > 0.29 && a < 0.31) }'; then
  ok "0.3 ps shift on other time points: max $(val max_abs_dt_ps), mean $(val mean_dt_ps) ps"
else miss "0.3 ps shift: max '$(val max_abs_dt_ps)', mean '$(val mean_dt_ps)', not 0.3 ps"; fi
if [ "$(val unmatched)" = "0" ]; then ok "0.3 ps shift: nothing unmatched"; else miss "0.3 ps shift: '$(val unmatched)' unmatched"; fi
out=$(python3 "$here/crossings.py" "$tmp/a.txt" "$tmp/c.txt") || out=""
if [ "$(val unmatched)" = "2" ]; then ok "two crossings gone: 2 unmatched"; else miss "two crossings gone: '$(val unmatched)' unmatched, not 2"; fi
if python3 "$here/crossings.py" "$tmp/a.txt" "$tmp/bad.txt" > /dev/null 2>&1; then miss "a bad line was taken"; else ok "a bad line fails"; fi
if python3 "$here/crossings.py" "$tmp/a.txt" "$tmp/none.txt" > /dev/null 2>&1; then miss "a missing file was taken"; else ok "a missing file fails"; fi
echo "$pass passed, $fail failed"
(( fail == 0 ))
