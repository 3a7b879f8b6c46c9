#!/usr/bin/env bash
# results: writes README.md's table of results and docs/datasheet.md's per-row, per-corner table, between
# their marker lines, from a whole sign-off run: build/signoff/periodlock/report.json and the
# spec/values.csv beside it (`signoff run signoff/periodlock.toml`), the drawn rotator's
# build/signoff/rotator/report.json (`signoff run signoff/rotator.toml`) and the drawn sampler's
# build/signoff/sampler/report.json (`signoff run signoff/sampler.toml`), each with its values file. The work
# is docs/results.py (python3, standard library only); its header says what it reads, writes and refuses.
#   bash docs/results.sh [REPORT] [--rotator REPORT | --no-rotator] [--sampler REPORT | --no-sampler]
#                        [--commit SHA] [--log FILE] [--rotator-log FILE] [--sampler-log FILE] ...
#   make results        the same on the last `make check`'s reports and logs
# Exits non-zero and writes nothing on a missing or garbled report, on a run that ended neither SIGNOFF PASS
# nor SIGNOFF OPEN (a FAIL run makes no table), on a row of the limits with no value that signoff/pending does
# not hold, or on a path that it can't write relative to a repository (it writes a report of another checkout,
# a clean clone's, as build/signoff/NAME/report.json of that checkout; never an absolute path of the machine).
set -euo pipefail
command -v python3 > /dev/null || { echo "results: python3 is not on PATH" >&2; exit 1; }
exec python3 "$(dirname "$0")/results.py" "$@"
