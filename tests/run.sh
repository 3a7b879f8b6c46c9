#!/usr/bin/env bash
# The project's own tests: each suite prints one line a case and closes with "N passed, N failed".
# This runs every suite, fails if any suite fails or closes without that line, and prints the total.
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/tests
suites=("make -s -C tools test" "make -s -C tests/channel test" "make -s -C model test RTL_DIR=${RTL_DIR:-$PWD/rtl}"
        "bash benches/lane/test_lines.sh" "bash benches/lane/test_count_devices.sh" "bash tests/blocks/test_lib.sh"
        "bash tests/results/test_results.sh" "${PYTHON_EXE:-python3} tests/layout/test_wide_space.py")
total_pass=0; total_fail=0; bad=0
for s in "${suites[@]}"; do
  echo "== $s"
  log=build/tests/$(echo "$s" | tr -c 'a-z0-9' '_').log
  $s 2>&1 | tee "$log"
  rc=${PIPESTATUS[0]}
  # A suite may hold several test programs, each with its own closing line: add them all up.
  lines=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" || true)
  if [ -z "$lines" ]; then echo "suite '$s' printed no closing line (rc $rc)"; bad=1; total_fail=$((total_fail + 1)); continue; fi
  while read -r p _ f _; do
    total_pass=$((total_pass + p)); total_fail=$((total_fail + f))
  done <<< "$(sed 's/,//' <<< "$lines")"
  [ "$rc" -ne 0 ] && bad=1
done
echo "$total_pass passed, $total_fail failed" | tee build/tests/summary.txt
[ "$bad" -eq 0 ] && [ "$total_fail" -eq 0 ]
