#!/usr/bin/env bash
# Tests of docs/results.sh, the generator of README.md's and the datasheet's tables of results, on the
# fixture written for the test in tests/cases/results (its README gives the known answers): each row's values at
# each corner, its worst value and where (the middle, first and last corner, a mismatch sample, a row with
# two limits), a pending row, a stretch row, the source of each row (the drawn rotator and sampler each
# extracted or on its schematic, as signoff's note and the report's inputs say), the run's line, the drawn
# sampler's run beside the rotator's (its row, its worst in both orders, --no-sampler); and inputs that must
# fail and leave both documents as they were: a row with no value that is not pending, a garbled, missing or
# cut report (the sampler's too), a missing values file, a value that is not a number, a figure that is not
# the worst of its values, a missing marker, a partial run, a log of another verdict, an input hashed
# differently from the commit, a run that ended SIGNOFF FAIL (any of the three reports), a cut-short note of
# the schematic cells that can't tell whether a drawn block was extracted, a report outside the checkout with
# no build folder in its path, an absolute path that would reach a generated block. A report of another checkout (outside
# this one, as a clean clone's) is written by its path from that checkout's root, and no absolute path is
# in either document. Closes with "N passed, N failed".
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
fix=$root/tests/cases/results
work=$root/build/tests/results
gen=$root/docs/results.sh
pass=0; fail=0
ok() { echo "ok - $1"; pass=$((pass + 1)); }
no() { echo "FAIL - $1"; fail=$((fail + 1)); }

# a fresh copy of the fixture in $work; the documents and reports there are what each case runs on
fresh() {
  rm -rf "$work"; mkdir -p "$work"
  cp -r "$fix/run" "$fix/rotator" "$fix/sampler" "$work/"
  cp "$fix/readme.md" "$fix/datasheet.md" "$fix/pending" "$fix/limits.toml" "$fix/rotator_limits.toml" \
    "$fix/sampler_limits.toml" "$fix/config.toml" "$fix/currents.md" "$work/"
}
# the copy's limits, configuration, pending list and documents (the reports are named apart)
files=(--limits "$work/limits.toml" --rotator-limits "$work/rotator_limits.toml" --sampler-limits "$work/sampler_limits.toml"
  --config "$work/config.toml" --pending "$work/pending" --readme "$work/readme.md" --datasheet "$work/datasheet.md"
  --currents "$work/currents.md")
reports=("$work/run/report.json" --rotator "$work/rotator/report.json" --sampler "$work/sampler/report.json")
run() { # extra arguments; the generator on the copy, its stderr in $work/err
  "$gen" "${reports[@]}" "${files[@]}" --commit abc1234 --date 2026-12-20 "$@" > "$work/out" 2> "$work/err"
}
unchanged() { cmp -s "$work/readme.md" "$fix/readme.md" && cmp -s "$work/datasheet.md" "$fix/datasheet.md"; }
has() { grep -qF -- "$2" "$work/$1"; }
# must_fail NAME [args]: the generator exits non-zero, says why on stderr, and writes neither document
must_fail() {
  local name=$1; shift
  if run "$@"; then no "$name: exit 0"; return; fi
  [ -s "$work/err" ] || { no "$name: no message"; return; }
  unchanged || { no "$name: a document was written"; return; }
  ok "$name (exit non-zero: $(head -c 120 "$work/err" | tr '\n' ' '))"
}

# --- the known answers
fresh
if run; then ok "the fixture generates"; else no "the fixture generates: $(cat "$work/err")"; fi
row() { grep -F "| $2" "$work/$1" | head -n 1; }
expect_row() { # file row-prefix exact-line
  local got; got=$(row "$1" "$2")
  [ "$got" = "$3" ] && ok "$1: $2" || no "$1: $2: got '$got', want '$3'"
}
d=datasheet.md; r=readme.md
lane="schematic, extracted rotators and samplers"
expect_row $d "alpha:" "| alpha: eye width | at least 0.5 UI | 0.9 | 0.6 | 0.8 | 0.6 (slow) | pass | $lane | A |"
expect_row $d "beta:" "| beta: largest step | at most 12.5 ps | 9 | 7 | 8 | 9 (tt) | pass | extracted rotator | A |"
expect_row $d "gamma" "| gamma | at most 20 ps | – | 5 | 14 | 14 (fast) | pass | extracted sampler | A |"
expect_row $d "delta" "| delta | at least 0 ns | not measured | – | – |  | pending | flow (OpenROAD) | A |"
expect_row $d "eps" "| eps | at most 15 pJ/bit | 11.83 | – | – | 11.83 (tt) | met (stretch) | $lane | A |"
expect_row $d "zeta" "| zeta | at most 20 ps | 2.7 to 3.3 (3 samples) | – | – | 3.3 (tt sample 2) | pass | extracted rotator | A |"
expect_row $d "omega" "| omega | 6.8 to 7.2 dB | 7.1 | – | – | 7.1 (tt) | pass | bench channel model (ngspice .ac) | A |"
expect_row $d "kappa" "| kappa | no limit (recorded) | 0.378 | 0.394 | 0.368 | no limit: 0.368 to 0.394 | recorded (stretch) | model | A |"
expect_row $d "drawn_step" "| drawn_step | at most 12.5 ps | 8.17 | 7.76 | 8.97 | 8.97 (fast) | pass | extracted rotator (Magic) | B |"
expect_row $d "drawn_aperture" "| drawn_aperture | at most 20 ps | 11.2 | 14.6 | 9.8 | 14.6 (slow) | pass | extracted sampler (Magic) | C |"
expect_row $r "alpha" "| alpha | at least 0.5 UI | 0.9 | 0.6 | 0.8 | pass | $lane | A |"
expect_row $r "drawn_aperture" "| drawn_aperture | at most 20 ps | 11.2 | 14.6 | 9.8 | pass | extracted sampler (Magic) | C |"
expect_row $r "delta" "| delta | at least 0 ns | not measured | – | – | pending | flow (OpenROAD) | A |"
has $d "- delta (pending): the flow is not built yet" && ok "the pending row's reason is listed" || no "the pending row's reason is listed"
has $r "Run A: \`signoff run signoff/fixture.toml\` at commit abc1234, 2026-12-20" && ok "the run's line names the command, commit and date" || no "the run's line"
has $r "last line: \`SIGNOFF OPEN fixture (report.json's verdict" && ok "the verdict without a log is the report's, said so" || no "the verdict line"
has $r "checks: spec fail; last line" && ok "the run's line lists its checks' statuses" || no "the run's checks"
has $r "Run C: \`signoff run signoff/fixture_sampler.toml\` at commit abc1234, 2026-12-20 (build/tests/results/sampler/report.json; no hashed input checked); checks: spec pass; last line: \`SIGNOFF PASS fixture_sampler (report.json's verdict" \
  && ok "the sampler's run has its own line, C" || no "the sampler's run has its own line, C"
has $r "<!-- results: generated by docs/results.sh from " && ok "README's block says it is generated" || no "README's block says it is generated"
has $d "Generated by \`docs/results.sh\` from " && ok "the datasheet's block says it is generated" || no "the datasheet's block says it is generated"
grep -q "^before$" "$work/readme.md" && grep -q "^after$" "$work/readme.md" && ! grep -q "old table" "$work/readme.md" \
  && ok "only the block between the markers is replaced" || no "only the block between the markers is replaced"
has $d "| ctle (1) | vcc | 1.001 |" && has $d "<!-- currents: copied by docs/results.sh from " && grep -q "^between$" "$work/$d" \
  && ! grep -q "old currents" "$work/$d" && ok "the currents table is copied between its markers" || no "the currents table is copied between its markers"
# generated twice: the same text (the start marker is found again)
cp "$work/readme.md" "$work/readme.1"; run; cmp -s "$work/readme.md" "$work/readme.1" && ok "a second run gives the same file" || no "a second run gives the same file"

# the worst picks the other way round: swap the values of alpha's slow and fast (worst now at fast) and of
# beta's tt and fast (the report's figures swapped to match)
fresh
sed -i -e 's/^alpha,slow,0.6/alpha,slow,0.8/' -e 's/^alpha,fast,0.8/alpha,fast,0.6/' "$work/run/spec/values.csv"
sed -i -e 's/^beta,tt,9.0/beta,tt,8.0/' -e 's/^beta,fast,8.0/beta,fast,9.0/' "$work/run/spec/values.csv"
run && has datasheet.md "| 0.8 | 0.6 | 0.6 (fast) |" && has datasheet.md "| 8 | 7 | 9 | 9 (fast) |" \
  && ok "the worst follows the values in the other order" || no "the worst follows the values in the other order: $(cat "$work/err")"
# the sampler's run the other way round: slow's and fast's values swapped, the worst (still the figure 14.6) now at fast
fresh
sed -i -e 's/^drawn_aperture,slow,14.6/drawn_aperture,slow,9.8/' -e 's/^drawn_aperture,fast,9.8/drawn_aperture,fast,14.6/' "$work/sampler/spec/values.csv"
run && has datasheet.md "| drawn_aperture | at most 20 ps | 11.2 | 9.8 | 14.6 | 14.6 (fast) | pass | extracted sampler (Magic) | C |" \
  && ok "the sampler's worst follows its values in the other order" || no "the sampler's worst in the other order: $(cat "$work/err")"

# a log: its last SIGNOFF line is quoted
fresh
printf 'signoff 1.4: fixture\nSIGNOFF FAIL earlier\nSIGNOFF OPEN fixture (not signed off): all that failed is pending\n' > "$work/log"
run --log "$work/log" && has readme.md "last line: \`SIGNOFF OPEN fixture (not signed off): all that failed is pending\`" \
  && ok "the log's last SIGNOFF line is quoted" || no "the log's last SIGNOFF line is quoted: $(cat "$work/err")"
# the sampler's log and command
fresh
printf 'signoff 1.4: fixture_sampler\nSIGNOFF PASS fixture_sampler\n' > "$work/slog"
run --sampler-log "$work/slog" --sampler-command "make check" && has readme.md "Run C: \`make check\` at commit abc1234" \
  && has readme.md "checks: spec pass; last line: \`SIGNOFF PASS fixture_sampler\`" \
  && ok "the sampler's log's last line and its command are quoted" || no "the sampler's log and command: $(cat "$work/err")"
# --no-sampler: its row is left out and the table says that its run was not given
fresh
if "$gen" "$work/run/report.json" --rotator "$work/rotator/report.json" --no-sampler "${files[@]}" --commit abc1234 --date 2026-12-20 \
     > "$work/out" 2> "$work/err" && ! grep -q "drawn_aperture" "$work/readme.md" "$work/datasheet.md" \
   && has readme.md "- The drawn sampler's run (\`signoff run signoff/sampler.toml\`) was not given: its row is not in this table." \
   && has datasheet.md "The drawn sampler's run (\`signoff run signoff/sampler.toml\`) was not given" \
   && [ "$(row datasheet.md "drawn_step")" = "| drawn_step | at most 12.5 ps | 8.17 | 7.76 | 8.97 | 8.97 (fast) | pass | extracted rotator (Magic) | B |" ]; then
  ok "--no-sampler: no sampler row, and the table says its run was not given"
else no "--no-sampler: $(cat "$work/err")"; fi
# a sampler run whose values are of the schematic (not signoff's own extraction): said so
fresh; sed -i 's/,ps,layout$/,ps,schematic/' "$work/sampler/spec/values.csv"
run && has datasheet.md "| 14.6 (slow) | pass | schematic sampler | C |" && ok "a sampler run on its schematic is named so" \
  || no "a sampler run on its schematic is named so: $(cat "$work/err")"

# the rotator, the sampler or both on their schematics (signoff's note names them): the sources say so
note() { sed -i "s/\"clkbuf, div2: simulated/\"$1: simulated/" "$work/run/report.json"; }
sources() { # NAME LANE ROTATOR-BENCH SAMPLER-BENCH MODEL: alpha's, beta's, gamma's and kappa's sources
  if run && [ "$(row datasheet.md "alpha:")" = "| alpha: eye width | at least 0.5 UI | 0.9 | 0.6 | 0.8 | 0.6 (slow) | pass | $2 | A |" ] \
     && has datasheet.md "| 9 (tt) | pass | $3 | A |" && has datasheet.md "| 14 (fast) | pass | $4 | A |" \
     && has datasheet.md "| recorded (stretch) | $5 | A |"; then ok "$1"
  else no "$1: $(head -c 200 "$work/err") $(grep -F "| alpha:" "$work/datasheet.md")"; fi
}
fresh; note "clkbuf, rotator, div2"
sources "a rotator simulated from its schematic is named so" "schematic (rotators too), extracted samplers" "schematic rotator" "extracted sampler" "model (on the schematic rotator)"
fresh; note "clkbuf, sampler, div2"
sources "a sampler simulated from its schematic is named so" "schematic (samplers too), extracted rotators" "extracted rotator" "schematic sampler" "model (on the schematic sampler)"
fresh; note "rotator, clkbuf, sampler, div2"
sources "both drawn blocks on their schematics are named so" "schematic (rotators and samplers too)" "schematic rotator" "schematic sampler" "model (on the schematic rotator and sampler)"

# an input that the report hashed, checked against the commit
fresh
h=$(git -C "$root" show HEAD:signoff/periodlock.limits.toml | sha256sum | cut -d' ' -f1)
sed -i "s|\"inputs\": {}|\"inputs\": {\"signoff/periodlock.limits.toml\": \"$h\"}|" "$work/run/report.json"
head_c=$(git -C "$root" rev-parse --short HEAD)
"$gen" "${reports[@]}" "${files[@]}" --commit "$head_c" --date 2026-12-20 2> "$work/err" \
  && has readme.md "1 of its hashed inputs checked against that commit" && ok "a hashed input equal at the commit is checked" \
  || no "a hashed input equal at the commit is checked: $(cat "$work/err")"

# --- inputs that must fail, writing nothing
fresh; sed -i '/^beta,/d' "$work/run/spec/values.csv"; sed -i 's/"spec.beta": 9.0,//' "$work/run/report.json"
must_fail "a row with no value, not on the pending list"
fresh; sed -i '/^beta,/d' "$work/run/spec/values.csv"; sed -i 's/"spec.beta": 9.0,//' "$work/run/report.json"
echo "fixture:spec:beta  a planted test row" >> "$work/pending"
run && has datasheet.md "| beta: largest step | at most 12.5 ps | not measured | not measured | not measured |" \
  && ok "the same row on the pending list is printed without a value" || no "the same row on the pending list: $(cat "$work/err")"
fresh; head -c 300 "$fix/run/report.json" > "$work/run/report.json"; must_fail "a cut report (not JSON)"
fresh; printf '{"name": "fixture", "verdict": "OPEN", "checks": [], "figures": {}}\n' > "$work/run/report.json"; must_fail "a report of the wrong shape"
fresh; rm "$work/run/report.json"; must_fail "a missing report"
fresh; rm "$work/rotator/report.json"; must_fail "a missing rotator report"
fresh; rm "$work/sampler/report.json"; must_fail "a missing sampler report"
grep -qF "sampler/report.json" "$work/err" && ok "its message names the sampler's report" || no "its message names the sampler's report: $(cat "$work/err")"
fresh; head -c 200 "$fix/sampler/report.json" > "$work/sampler/report.json"; must_fail "a garbled sampler report (cut, not JSON)"
fresh; sed -i 's/"items": \[{"name": "drawn_aperture"/"itemz": [{"name": "drawn_aperture"/' "$work/sampler/report.json"; must_fail "a sampler report without its spec items"
fresh; rm "$work/sampler/spec/values.csv"; must_fail "a missing sampler values file"
fresh; sed -i 's/"spec.drawn_aperture": 14.6/"spec.drawn_aperture": 9.8/' "$work/sampler/report.json"; must_fail "a sampler figure that is not the worst of its values"
fresh; must_fail "--sampler and --no-sampler together" --no-sampler
fresh; rm "$work/config.toml"; must_fail "a missing configuration"
fresh; printf '[[cell]]\nname = "sampler"\nlayout = "build/layout/sampler.gds"\nparasitics = "rc"\n' > "$work/config.toml"
must_fail "a drawn cell with wire resistance, which the legend would not say"
fresh; rm "$work/run/spec/values.csv"; must_fail "a missing values file"
fresh; sed -i 's/^gamma,fast,14.0/gamma,fast,fourteen/' "$work/run/spec/values.csv"; must_fail "a value that is not a number"
fresh; sed -i 's/^gamma,fast,14.0/gamma,hot,14.0/' "$work/run/spec/values.csv"; must_fail "a value at a corner that the limits do not hold"
fresh; sed -i 's/"spec.alpha": 0.6/"spec.alpha": 0.8/' "$work/run/report.json"; must_fail "a report figure that is not the worst of its values"
fresh; sed -i 's/"spec.beta": 9.0/"spec.beta": 7.0/' "$work/run/report.json"; must_fail "a max row's figure at its best, not its worst"
fresh; sed -i '/<!-- end results -->/d' "$work/readme.md"; cp "$work/readme.md" "$work/readme.cut"
if run; then no "a missing end marker: exit 0"; else
  cmp -s "$work/readme.md" "$work/readme.cut" && cmp -s "$work/datasheet.md" "$fix/datasheet.md" \
    && ok "a missing end marker: exit non-zero, neither document written" || no "a missing end marker: a document was written"; fi
fresh; sed -i 's/"not_run": \[\]/"not_run": ["faults"]/' "$work/run/report.json"; must_fail "a partial run (--only)"
fresh; sed -i 's/"not_run": \[\]/"not_run": ["faults"]/' "$work/run/report.json"
run --allow-partial && has readme.md "**A partial run (\`--only\`), not a sign-off:** fixture: not run faults." \
  && ok "a partial run with --allow-partial says so" || no "a partial run with --allow-partial says so"
fresh; printf 'SIGNOFF PASS fixture\n' > "$work/log"; must_fail "a log of another verdict" --log "$work/log"
fresh; sed -i 's|"inputs": {}|"inputs": {"signoff/periodlock.limits.toml": "0000"}|' "$work/run/report.json"
if "$gen" "${reports[@]}" "${files[@]}" --commit "$(git -C "$root" rev-parse --short HEAD)" 2> "$work/err"; then
  no "an input hashed differently from the commit: exit 0"
else unchanged && grep -q "is not of commit" "$work/err" && ok "an input hashed differently from the commit fails" || no "an input hashed differently: a document was written"; fi
fresh; sed -i 's/{"name": "gamma", "status": "pass"[^}]*},//' "$work/run/report.json"; must_fail "a row with values but no item in the report"
# signoff's note of the schematic cells names five and counts the rest: a drawn block that it does not name is
# then told extracted by the report's inputs (the [[cell]]'s extracted netlist, or its layout where it has
# none, of the configuration), or not at all
cut() { sed -i "s|\"clkbuf, div2: simulated from the SPICE netlist, with no layout extracted\"|\"$1 and $2 more: simulated from the SPICE netlist, with no layout extracted\"|" "$work/run/report.json"; }
inputs() { sed -i "s|\"inputs\": {}|\"inputs\": {$1}|" "$work/run/report.json"; }
rot='"build/layout/rotator_reduced.spice": "0000"'; sam='"build/layout/sampler.gds": "0000"'
fresh; cut "rx_term, ctle, cml_buf, clkbuf, div2" 5
must_fail "a cut-short note of schematic cells, with no extracted rotator among the inputs"
fresh; cut "rx_term, ctle, cml_buf, clkbuf, div2" 5; inputs "$rot"
must_fail "a cut-short note with the rotator's extraction but not the sampler's layout among the inputs"
grep -q "whether the sampler was extracted" "$work/err" && ok "its message names the sampler" || no "its message names the sampler: $(cat "$work/err")"
fresh; cut "rx_term, ctle, cml_buf, clkbuf, div2" 5; inputs "$sam"
must_fail "a cut-short note with the sampler's layout but not the rotator's extraction among the inputs"
fresh; cut "rx_term, ctle, cml_buf, clkbuf, div2" 5; inputs '"build/layout/rotator.gds": "0000", "build/layout/sampler.spice": "0000"'
must_fail "a cut-short note with the rotator's layout (not its extracted netlist) and no sampler layout among the inputs"
fresh; cut "rx_term, ctle, cml_buf, clkbuf, div2" 5; inputs "$rot, $sam"
if run && [ "$(row datasheet.md "alpha:")" = "| alpha: eye width | at least 0.5 UI | 0.9 | 0.6 | 0.8 | 0.6 (slow) | pass | $lane | A |" ] \
   && has datasheet.md "| 14 (fast) | pass | extracted sampler | A |"; then
  ok "a cut-short note with both drawn blocks' extraction among the inputs: the lane's rows from the extracted rotators and samplers"
else no "a cut-short note with both drawn blocks' extraction among the inputs: $(head -c 200 "$work/err")"; fi
fresh; cut "rx_term, ctle, cml_buf, clkbuf, div2" 5; inputs "$rot, $sam"; sed -i '/^\[\[cell\]\]$/,$d' "$work/config.toml"
printf '[[cell]]\nname = "rotator"\nlayout = "build/layout/rotator.gds"\nextracted = "build/layout/rotator_reduced.spice"\n' >> "$work/config.toml"
must_fail "a cut-short note, and a configuration with no [[cell]] sampler to tell its extraction by"
grep -q "has no \[\[cell\]\] sampler" "$work/err" && ok "its message says so" || no "its message says so: $(cat "$work/err")"
fresh; cut "rx_term, ctle, cml_buf, clkbuf, sampler" 6; inputs "$rot"
sources "a cut-short note that names the sampler, with the rotator's extraction among the inputs" "schematic (samplers too), extracted rotators" "extracted rotator" "schematic sampler" "model (on the schematic sampler)"
fresh; rm "$work/currents.md"; must_fail "a missing currents table"
fresh; rm "$work/run/report.json"
"$gen" --currents-only --datasheet "$work/datasheet.md" --currents "$work/currents.md" 2> "$work/err" \
  && has datasheet.md "| ctle (1) | vcc | 1.001 |" && grep -q "^old table$" "$work/datasheet.md" \
  && ok "--currents-only copies the currents table alone, with no report" || no "--currents-only: $(cat "$work/err")"
fresh; rm "$work/currents.md"
if "$gen" --currents-only --datasheet "$work/datasheet.md" --currents "$work/currents.md" 2> "$work/err"; then
  no "--currents-only without the table: exit 0"; else unchanged && ok "--currents-only without the table fails" || no "--currents-only wrote"; fi
fresh; sed -i '1d' "$work/currents.md"; must_fail "a currents table that its generator did not write"

# --- the verdict: only a run that ended SIGNOFF PASS or OPEN makes the tables
fresh; sed -i 's/"verdict": "OPEN"/"verdict": "FAIL"/' "$work/run/report.json"; must_fail "a run that ended SIGNOFF FAIL"
grep -q "ended SIGNOFF FAIL" "$work/err" && ok "its message names the verdict" || no "its message names the verdict: $(cat "$work/err")"
fresh; sed -i 's/"verdict": "PASS"/"verdict": "FAIL"/' "$work/rotator/report.json"; must_fail "a rotator run that ended SIGNOFF FAIL"
fresh; sed -i 's/"verdict": "PASS"/"verdict": "FAIL"/' "$work/sampler/report.json"; must_fail "a sampler run that ended SIGNOFF FAIL"
fresh; printf 'SIGNOFF FAIL fixture_sampler\n' > "$work/slog"; must_fail "a sampler log of another verdict" --sampler-log "$work/slog"
fresh; sed -i 's/"verdict": "OPEN"/"verdict": "FAIL"/' "$work/run/report.json"
if run --print; then no "--print of a FAIL run: exit 0"; else unchanged && ok "--print of a FAIL run fails too" || no "--print of a FAIL run wrote"; fi

# --- paths: relative to a repository, never the machine's
abs_re='(^|[^A-Za-z0-9_.])/(work|tmp|root|home|opt|usr|var|mnt)/'
fresh
grep -qE "$abs_re" "$work/readme.md" "$work/datasheet.md" && no "the fixture's documents hold no absolute path before the run" || ok "the fixture's documents hold no absolute path before the run"
run; if grep -nE "$abs_re" "$work/readme.md" "$work/datasheet.md" | grep -q . || grep -qF "$root" "$work/readme.md" "$work/datasheet.md"; then
  no "a report inside the checkout: no absolute path written ($(grep -nE "$abs_re" "$work/readme.md" "$work/datasheet.md" | head -n 1))"
else ok "a report inside the checkout: no absolute path written"; fi
has readme.md "from build/tests/results/run/report.json (commit abc1234" && ok "a report inside the checkout is named from the checkout's root" || no "a report inside the checkout is named from its root"
# a report of another checkout (a clean clone's run), outside this one
other=$(mktemp -d "${TMPDIR:-/tmp}/periodlock-results-XXXXXX")
trap 'rm -rf "$other"' EXIT
mkdir -p "$other/clone/build/signoff/fixture" "$other/clone/build/signoff/rot" "$other/clone/build/signoff/sam" "$other/flat"
fresh
cp -r "$fix/run/." "$other/clone/build/signoff/fixture/"; cp -r "$fix/rotator/." "$other/clone/build/signoff/rot/"
cp -r "$fix/sampler/." "$other/clone/build/signoff/sam/"
cp -r "$fix/run/." "$other/flat/"
outside() { # REPORT ROTATOR_REPORT: the generator on reports outside the checkout (the sampler's of the clone)
  "$gen" "$1" --rotator "$2" --sampler "$other/clone/build/signoff/sam/report.json" "${files[@]}" --commit abc1234 --date 2026-12-20 \
    > "$work/out" 2> "$work/err"
}
if outside "$other/clone/build/signoff/fixture/report.json" "$other/clone/build/signoff/rot/report.json" \
   && has readme.md "from build/signoff/fixture/report.json of the checkout that ran it (commit abc1234" \
   && has datasheet.md "(build/signoff/rot/report.json of the checkout that ran it; " \
   && has datasheet.md "(build/signoff/sam/report.json of the checkout that ran it; " \
   && ! grep -qE "$abs_re" "$work/readme.md" "$work/datasheet.md" && ! grep -qF "$other" "$work/readme.md" "$work/datasheet.md"; then
  ok "a report of another checkout: named from that checkout's root, no absolute path in either document"
else no "a report of another checkout: $(head -c 200 "$work/err") $(grep -nE "$abs_re" "$work/readme.md" | head -n 1)"; fi
fresh
if outside "$other/flat/report.json" "$other/clone/build/signoff/rot/report.json"; then no "a report outside the checkout with no build folder: exit 0"
else unchanged && grep -q "can't be written relative to a repository" "$work/err" && ok "a report outside the checkout with no build folder fails"   || no "a report outside the checkout with no build folder: $(cat "$work/err")"; fi
# an absolute path that would reach a block through the run's own text (its log's last line) fails
fresh; printf 'SIGNOFF OPEN fixture (not signed off): see %s/build/x.log\n' "$other" > "$work/log"
must_fail "an absolute path in the quoted last line of the log" --log "$work/log"
grep -q "would hold an absolute path" "$work/err" && ok "its message says so" || no "its message says so: $(cat "$work/err")"

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
