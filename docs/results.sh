#!/usr/bin/env bash
# Prints README.md's table of results (markdown): signoff's own table of the last whole sign-off run
# (build/signoff/periodlock/spec/table.md, written by `signoff run signoff/periodlock.toml`), under a line
# that names the run and the commit. Until a layout is drawn and the model is built, every figure in it is
# from the schematic (transistors with estimated wire loads).
#   bash docs/results.sh > build/results.md
set -euo pipefail
cd "$(dirname "$0")/.."
table=build/signoff/periodlock/spec/table.md
[ -s "$table" ] || { echo "results: no $table: run 'signoff run signoff/periodlock.toml' first" >&2; exit 1; }
echo "From \`signoff run signoff/periodlock.toml\` at commit $(git rev-parse --short HEAD) (schematic:"
echo "transistors with estimated wire loads; no figure is from the model or an extracted layout yet). Rows"
echo "whose bench is not built yet show no value; signoff/pending gives each reason."
echo
cat "$table"
