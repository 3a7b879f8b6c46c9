#!/usr/bin/env bash
# logic: the logic's bench (a command bench without corners: it simulates no transistors).
#   bash benches/logic/run.sh        from the project's root (signoff runs it so); builds into build/logic/
# Steps, each a check that fails when it cannot run:
#   1. lint: verilator --lint-only -Wall on rtl/periodlock_logic.sv, no warning;
#   2. structure: Yosys (read_slang, synth) on rtl/*.sv: every flop has an asynchronous reset, no latch;
#   3. the Verilated bench (benches/logic/tb_logic.sv, tb_logic.cpp; Verilator 5, C++17, -O2): decoder,
#      loop, phase detector, PRBS, registers, sequencer and an ideal-sampler loop, against hand-worked values;
#   4. the reset test in Icarus (benches/logic/reset_tb.sv, iverilog -g2012): output bits unknown after reset;
#   5. the loop closed around the link model (build/model/linkmodel, built by `make model` where the project
#      has that target): --case lock at 0, +300 and -300 ppm must lock within 20 us without the time-out
#      flag; at 1,000 ppm, beyond the rotator's 781 ppm slew, it must not lock and must raise the flag.
# Prints every check, then
#   failures = N               failed checks of all steps (a check that could not run is a failure)
#   timeout_flagged = 0|1      from the model's 1,000 ppm case (printed only when that case ran)
#   reset_unknown_outputs = N  from the Icarus test (printed only when it ran)
# and exits non-zero when any step could not run (a missing tool, file or binary, a crash, a time-out).
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
out=$root/build/logic
mkdir -p "$out"
params=tests/cases/model_tt.params
model=build/model/linkmodel

failures=0
cannot=0
ok()   { echo "ok   $*"; }
bad()  { echo "FAIL $*"; failures=$((failures + 1)); }
norun() { echo "FAIL (could not run) $*"; failures=$((failures + 1)); cannot=1; }

have() { command -v "$1" >/dev/null 2>&1; }
for t in verilator iverilog vvp yosys g++ make; do have "$t" || norun "tool $t is not installed"; done

# ---- 1. lint
if have verilator; then
  verilator --lint-only -Wall -Irtl rtl/periodlock_logic.sv > "$out/lint.log" 2>&1
  rc=$?
  nwarn=$(grep -c '^%Warning' "$out/lint.log" || true)
  nerr=$(grep -c '^%Error' "$out/lint.log" || true)
  if [ "$rc" -ne 0 ] || [ "$nwarn" -ne 0 ] || [ "$nerr" -ne 0 ]; then
    bad "lint: verilator -Wall: $nwarn warnings, $nerr errors, exit $rc (build/logic/lint.log)"
  else ok "lint: verilator --lint-only -Wall on rtl/periodlock_logic.sv: no warning"; fi
fi

# ---- 2. structure (Yosys)
if have yosys; then
  if timeout 600 yosys -q -p "read_slang rtl/*.sv; synth -top periodlock_logic; tee -o $out/stat.txt stat" \
       > "$out/yosys.log" 2>&1 && [ -s "$out/stat.txt" ]; then
    # flop kinds after synth: $_DFF_PN0_ / $_DFF_PN1_ / $_DFFE_PN0P_ ... have an asynchronous reset (the R in PN0);
    # $_DFF_P_, $_DFFE_PP_, $_SDFF*_ (none, or synchronous reset) and $_DLATCH*_ must not appear
    cells=$(awk '/^ +[0-9]+ +cells$/ {n = $1} END {print n}' "$out/stat.txt")
    noreset=$(awk '$2 ~ /^\$_(DFF_[NP]_|DFFE_[NP][NP]_|SDFF|SDFFE|SDFFCE|DFFSR|ALDFF)/ {n += $1} END {print n + 0}' "$out/stat.txt")
    latches=$(awk '$2 ~ /^\$_DLATCH/ {n += $1} END {print n + 0}' "$out/stat.txt")
    flops=$(awk '$2 ~ /^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|ALDFF)/ {n += $1} END {print n + 0}' "$out/stat.txt")
    if [ -z "$cells" ] || [ "$flops" -eq 0 ]; then
      norun "structure: could not read the cell count from Yosys's stat (build/logic/stat.txt)"
    elif [ "$noreset" -ne 0 ] || [ "$latches" -ne 0 ]; then
      bad "structure: $noreset flops without an asynchronous reset, $latches latches (of $flops flops, $cells cells)"
    else
      ok "structure: Yosys synth: $cells generic cells, $flops flops, each with an asynchronous reset, no latch"
    fi
  else
    norun "structure: yosys read_slang/synth failed (build/logic/yosys.log)"
  fi
fi

# ---- 3. the Verilated bench
tb_ran=0
if have verilator && have g++; then
  rm -rf "$out/vobj"
  if timeout 1200 verilator --cc --exe --build -j 2 -Wall -Wno-fatal --top-module tb_logic --Mdir "$out/vobj" \
       -Irtl -CFLAGS "-std=c++17 -O2" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
       -o tb_logic benches/logic/tb_logic.sv rtl/*.sv "$root/benches/logic/tb_logic.cpp" > "$out/build.log" 2>&1 \
     && [ -x "$out/vobj/tb_logic" ]; then
    timeout 1200 "$out/vobj/tb_logic" > "$out/tb_logic.log" 2>&1
    rc=$?
    cat "$out/tb_logic.log"
    closing=$(grep -cE '^[0-9]+ passed, [0-9]+ failed$' "$out/tb_logic.log" || true)
    tbf=$(sed -n 's/^[0-9][0-9]* passed, \([0-9][0-9]*\) failed$/\1/p' "$out/tb_logic.log")
    if [ -z "$tbf" ] || [ "$closing" -ne 1 ]; then
      norun "verilated bench: ended without its closing lines (exit $rc; build/logic/tb_logic.log)"
    elif [ "$rc" -ne 0 ] && [ "$tbf" -eq 0 ]; then
      norun "verilated bench: exit $rc with no failed check (a crash?)"
    else
      failures=$((failures + tbf))
      tb_ran=1
    fi
  else
    norun "verilated bench: the build failed (build/logic/build.log)"
  fi
fi

# ---- 4. the reset test (Icarus)
unknowns=""
if have iverilog && have vvp; then
  if iverilog -g2012 -o "$out/reset_tb.vvp" benches/logic/reset_tb.sv rtl/*.sv > "$out/iverilog.log" 2>&1; then
    timeout 600 vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log" 2>&1
    rc=$?
    unknowns=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset_tb.log")
    if [ "$rc" -ne 0 ] || [ -z "$unknowns" ]; then
      unknowns=""
      norun "reset test: vvp exit $rc without its figure (build/logic/reset_tb.log)"
    else
      grep '^unknown:' "$out/reset_tb.log" || true
      if [ "$unknowns" -eq 0 ]; then ok "reset test (Icarus): no output bit unknown after reset"
      else bad "reset test (Icarus): $unknowns output bits unknown after reset"; fi
    fi
  else
    norun "reset test: iverilog could not compile (build/logic/iverilog.log)"
  fi
fi

# ---- 5. the loop around the link model
if [ ! -x "$model" ] && make -n model >/dev/null 2>&1; then
  echo "building the link model: make model"
  make -s model > "$out/make_model.log" 2>&1 || echo "make model failed (build/logic/make_model.log)"
fi
flag=""
for ppm in 0 300 -300 1000; do
  name="model lock at $ppm ppm"
  if [ ! -x "$model" ]; then norun "$name: $model is not built"; continue; fi
  if [ ! -f "$params" ]; then norun "$name: $params is missing"; continue; fi
  log="$out/model_lock_${ppm}.log"
  timeout 900 "$model" --params "$params" --case lock --ppm "$ppm" > "$log" 2>&1
  rc=$?
  get() { sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$log" | tail -1; }
  locked=$(get locked); tflag=$(get timeout_flagged); lock_us=$(get lock_us); code=$(get code)
  if [ "$rc" -ne 0 ] || [ -z "$locked" ] || [ -z "$tflag" ]; then
    norun "$name: exit $rc, locked '$locked', timeout_flagged '$tflag' ($log)"; continue
  fi
  detail="locked $locked, timeout_flagged $tflag, lock_us ${lock_us:-?}, code ${code:-?}"
  if [ "$ppm" = 1000 ]; then
    flag=$tflag
    if [ "$locked" = 0 ] && [ "$tflag" = 1 ]; then ok "$name (beyond the 781 ppm slew): no lock, time-out flagged: $detail"
    else bad "$name (beyond the 781 ppm slew) must not lock and must raise the flag: $detail"; fi
  else
    if [ "$locked" = 1 ] && [ "$tflag" = 0 ] && [ -n "$lock_us" ] && awk -v t="$lock_us" 'BEGIN {exit !(t >= 0 && t <= 20)}'; then
      ok "$name: locked within 20 us: $detail"
    else bad "$name: must lock within 20 us without the time-out: $detail"; fi
  fi
done

echo "failures = $failures"
[ -n "$flag" ] && echo "timeout_flagged = $flag"
[ -n "$unknowns" ] && echo "reset_unknown_outputs = $unknowns"
if [ "$cannot" -ne 0 ]; then
  echo "logic bench: some checks could not run (listed above as 'could not run'); they count as failures" >&2
  exit 1
fi
exit 0
