# periodlock: build, tests and benches.
#   make setup      Debian packages that the build and tests use (needs root, as on the project's machines)
#   make layout     the drawn rotator and sampler, build/layout/rotator.gds and sampler.gds (layout/rotator.py,
#                   layout/sampler.py, from the kit's cells)
#   make extract    its extraction (signoff extract) and the netlist that periodlock's benches simulate
#   make wide-space the kit's wide-line space rules (M1.e, M1.f, Mn.e, Mn.f) on both drawn layouts
#                   (tools/wide_space.py), which signoff's drc does not report between two wide lines
#   make lane       the whole transistor lane at the typical corner (signoff sim, one corner)
#   make lane16     the same lane on the 16 dB channel (bench lane16), typical corner
#   make eye-scan   the eye-width scan by rotator code on the transistor lane at tt (benches/lane/eye_scan.sh:
#                   five lane runs, four at once, about an hour and a half): writes docs/eye_scan_tt.txt,
#                   failed runs too; too long for CI
#   make model      the link model, build/model/linkmodel (C++ around the Verilated logic of rtl/;
#                   RTL_DIR=DIR builds it on another copy of the logic)
#   make test       the project's own tests (measurers, channel, model, the wide-space check), closing with
#                   "N passed, N failed"
#   make check      test and wide-space, then the three sign-off runs (periodlock, the drawn rotator and the
#                   drawn sampler), then the pending list (what .ci/run calls)
#   make unit NAME=sampler CORNER=tt   one design-time block deck (benches/unit/)
#   make logic      the logic's bench: lint, Verilated bench, Icarus reset test, the loop around the model
#   make flow       the logic through the kit's stock OpenROAD flow (flow/run.sh) into build/flow/
#   make plots      regenerate the committed PNGs in docs/plots from fresh simulations
#   make results    README.md's and docs/datasheet.md's tables of results from the last sign-off runs
#                   (docs/results.sh on build/signoff/periodlock/ and build/signoff/rotator/)
#   make currents   each block's supply currents at the four corners, docs/currents.md
#                   (benches/blocks/currents.sh)
SHELL := /bin/bash
CONFIG := signoff/periodlock.toml
ROTATOR_CONFIG := signoff/rotator.toml
SAMPLER_CONFIG := signoff/sampler.toml
# The layout script needs the klayout module and the kit's PCell library (both on this machine's python3
# and $PYTHON_EXE).
PYTHON_EXE ?= python3
APT_PACKAGES := g++ make gnuplot-nox verilator python3 bsdutils procps coreutils

.PHONY: all setup tools model layout extract wide-space test check lane lane16 eye-scan signoff pending results currents unit plots clean logic flow

all: tools model layout

setup:
	@if command -v apt-get >/dev/null; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES) >/dev/null; \
	else echo "setup: no apt-get on this machine; install $(APT_PACKAGES) by hand" >&2; exit 1; fi

tools:
	$(MAKE) -C tools

# The link model (model/Makefile); RTL_DIR defaults to this repository's rtl/.
RTL_DIR ?= $(CURDIR)/rtl
model:
	$(MAKE) -C model RTL_DIR=$(RTL_DIR)

layout: build/layout/rotator.gds build/layout/sampler.gds
build/layout/rotator.gds: layout/rotator.py
	$(PYTHON_EXE) layout/rotator.py $@
# Each layout run has its own TMPDIR: the kit's PCell library writes fixed temporary file names.
build/layout/sampler.gds: layout/sampler.py
	@mkdir -p build/tmp/sampler
	TMPDIR=$(CURDIR)/build/tmp/sampler $(PYTHON_EXE) layout/sampler.py $@

# signoff extract (Magic, capacitance only, after matching the layout to the schematic) writes
# build/extracted/rotator.spice; periodlock's benches simulate it (tools/capreduce) with its coupling
# capacitors under 0.2 fF grounded at both ends (2,402 of its 3,182 capacitors, 106.5 fF, on this layout; on
# the layout before its repairs such couplings cost 60 % more CPU in the rotator table for 0.11 ps of
# difference: docs/datasheet.md, "Drawn rotator") and without its 72 dummy devices (36 npn13G2 and 36 rppd,
# every terminal on vss, which LVS drops too). signoff/rotator.toml signs the rotator off on Magic's
# netlist itself, dummies included.
# The drawn sampler has no extraction of the project's own: signoff extracts it for every bench of
# signoff/periodlock.toml and signoff/sampler.toml (its layout key there); `make extract` builds its GDS.
extract: build/layout/rotator_reduced.spice build/layout/sampler.gds
build/layout/rotator_reduced.spice: build/layout/rotator.gds circuits/rotator.sp signoff/rotator.toml tools/capreduce.cpp
	$(MAKE) -C tools
	signoff extract $(ROTATOR_CONFIG) rotator
	build/tools/capreduce build/extracted/rotator.spice $@ --below 0.2 --drop-shorted vss

# The stand-in for what signoff's drc does not see (signoff/pending, drc_wide_line_space): the kit's deck
# checks these rules shielded, so a space between two lines that are both wide goes unreported.
wide-space: layout
	$(PYTHON_EXE) tools/wide_space.py build/layout/rotator.gds build/layout/sampler.gds

test: tools model
	RTL_DIR=$(RTL_DIR) bash tests/run.sh

lane: tools model extract
	signoff sim $(CONFIG) lane --corner tt

lane16: tools model extract
	signoff sim $(CONFIG) lane16 --corner tt

# The lane bench hands over to benches/lane/eye_scan.sh when LANE_EYE_SCAN is set. signoff sim's own verdict
# is not the scan's: it judges the lane's rows, which the scan does not print (it reports them "not measured").
# The scan's results file is written (and copied to docs/) whatever its runs did; the target fails when no file
# was written or the file records a failed run.
eye-scan: tools model extract
	@mkdir -p build; rm -f build/eye_scan_tt.txt; \
	LANE_EYE_SCAN=1 signoff sim $(CONFIG) lane --corner tt 2>&1 | tee build/eye_scan.log; \
	[ -s build/eye_scan_tt.txt ] || { echo "eye-scan: the scan wrote no results file" >&2; exit 1; }; \
	cp build/eye_scan_tt.txt docs/eye_scan_tt.txt; echo "eye-scan: docs/eye_scan_tt.txt written"; \
	if grep -q '^[-0-9]* [0-9,]* failed' docs/eye_scan_tt.txt; then echo "eye-scan: a run failed (docs/eye_scan_tt.txt)" >&2; exit 1; fi

signoff: tools model extract
	signoff run $(CONFIG)
	signoff run $(ROTATOR_CONFIG)
	signoff run $(SAMPLER_CONFIG)

pending:
	@echo "== signoff/pending: rows not met and parts not built yet"
	@cat signoff/pending

# The generated tables of README.md and docs/datasheet.md, from the reports of the last `make check` (or
# `make signoff`) and its logs (build/signoff-periodlock.log, build/signoff-rotator.log); the generator fails
# and writes nothing on a missing or garbled report or a row without a value that is not pending.
results:
	bash docs/results.sh

# docs/currents.md, the block currents table of the datasheet (four ngspice transients, one thread each, one
# after the other: about 5 CPU minutes a corner), then copied into docs/datasheet.md.
currents: tools
	bash benches/blocks/currents.sh
	bash docs/results.sh --currents-only

# The three sign-off runs go side by side: the drawn rotator's and the drawn sampler's each on one core
# (-j 1: their three corners one after the other, at nice 10, beside periodlock's lanes, which are the
# longest path); their reports are printed after periodlock's. Each output is kept in
# build/signoff-NAME.log, whose last lines docs/results.sh quotes. The pending list and the tests' total
# are printed whatever the verdicts; the first failing verdict's exit status is kept.
check: test extract wide-space
	signoff lock
	@mkdir -p build; status=0; rstatus=0; sstatus=0; \
	( signoff run $(ROTATOR_CONFIG) -j 1 > build/signoff-rotator.log 2>&1 ) & rpid=$$!; \
	( signoff run $(SAMPLER_CONFIG) -j 1 > build/signoff-sampler.log 2>&1 ) & spid=$$!; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff-periodlock.log; status=$${PIPESTATUS[0]}; \
	wait $$rpid || rstatus=$$?; \
	wait $$spid || sstatus=$$?; \
	echo "== signoff run $(ROTATOR_CONFIG)"; cat build/signoff-rotator.log; \
	echo "== signoff run $(SAMPLER_CONFIG)"; cat build/signoff-sampler.log; \
	$(MAKE) --no-print-directory pending; \
	echo "== tests (from make test above)"; cat build/tests/summary.txt; \
	if [ $$status -eq 0 ]; then status=$$rstatus; fi; if [ $$status -eq 0 ]; then status=$$sstatus; fi; exit $$status

unit: tools
	bash benches/unit/run.sh $(NAME) $(or $(CORNER),tt)

# The logic's bench (benches/logic/run.sh, also signoff's bench `logic`): builds into build/logic/ and runs
# the Verilated and Icarus benches and the model's lock cases (which need build/model/linkmodel).
logic: model
	bash benches/logic/run.sh

# The logic through the stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2; flow/config.mk,
# flow/constraint.sdc), out of tree: results, logs and reports under build/flow/. The flow's own make
# decides what to redo; signoff's bench `flow` (benches/flow/run.sh) runs it from clean and times the result.
flow:
	bash flow/run.sh

plots: tools model layout
	bash docs/plots/make_plots.sh

clean:
	rm -rf build
