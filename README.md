# periodlock

periodlock is the receive clock-and-data-recovery slice of a 10 Gb/s NRZ port for a network switch or
retimer chip, in IHP SG13G2. Everything above 1.25 Gb/s is npn13G2 current-mode logic on a 2.5 V supply
(`vcc`); the bias switches, the code decoders and the slow deserialiser are sg13_lv CMOS on 1.2 V (`vdd`).
It is a quarter-rate, 2x-oversampling bang-bang CDR: eight samplers (four data, four edge) clocked by four
phase rotators, each a pair of 4:1 phase selectors and a current-steering interpolator (64 steps over the
400 ps period of the 2.5 GHz reference phases, 16 per UI), and a digital loop. It ports the quarter-rate CDR
of Rodoni et al., "A 5.75 to 44 Gb/s Quarter Rate CDR With Data Rate Selection in 90 nm Bulk CMOS" (IEEE
Journal of Solid-State Circuits, July 2009); docs/datasheet.md lists each change and why.

```
 far end ─ channel ─ rx_term ─ ctle ─ cml_buf ─┬─ sampler D0..D3 ─ demux12 ─ c2mos ─ deser5 ─┐
 (bench)   (bench)                             └─ sampler E0..E3 ─ demux12 ─ c2mos ─ deser5 ─┤ 40 + 40 bits
 phases ─ rotator 0..3 ─ clkbuf ─ sampler clocks;  clkbuf 0 ─ div2 ─ demux clocks            │ at 250 MHz
 (bench)      ▲                                    div2 ─ c2mos ─ div5 ─ 250 MHz ────────────┤
              └──────── logic: codes, selector and thermometer lines ◄───────────────────────┘
```

## Results

Every figure names its source (model, schematic, extracted layout) and the run that made it. The drawn
rotator's figures, and every figure of the lane and of the model's rotator table, come from its extracted
layout (Magic, capacitance only); the other blocks are schematics. The table is written by hand from the
runs named.

| Figure (specification's row and limit) | Value | From | Run |
|---|---|---|---|
| channel loss at 5 GHz (channel_loss, 6.8 to 7.2 dB) | 7.00 dB | bench model, ngspice .ac | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| lane errors and bits, typical and every corner, with the logic's code (lane_tt_errors, lane_tt_bits, lane_errors, lane_bits: 0 errors, at least 160 bits) | 0 errors in 239 / 238 / 239 / 238 bits (160 data and 78 to 79 edge bits) at tt / slow / slow_cold / fast, at the logic's codes 54 / 9 / 9 / 56; a short transistor run, which proves no error rate | schematic, with the extracted rotators | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) (largest step 5 ps; 4.5 ps at fast) |
| eye width at the data-sampler input (eye_width, at least 0.5 UI at slow and slow_cold) | 0.936 UI at slow, 0.948 UI at slow_cold (0.955 at tt, 0.949 at fast) | schematic, with the extracted rotators | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| model against transistors, horizontal margin (margin_agreement, at most 20 %) | 0.52 / 2.01 / 1.42 / 0.76 % at tt / slow / slow_cold / fast (the model's deterministic eye 0.960 / 0.954 / 0.961 / 0.956 UI against the lane's) | model and schematic, with the extracted rotators | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| energy per bit at typical (stretch row energy_per_bit, at most 15 pJ/bit) | 11.83 pJ/bit at tt (10.87 / 11.16 / 12.90 at slow / slow_cold / fast) | schematic, the lane's supply currents | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| rotator: monotonic codes, largest step, INL (rotator_monotonic, rotator_step, rotator_inl, rotator_inl_mismatch) | 64 of 64 monotonic at every corner; largest step 8.18 / 7.78 / 7.51 / 8.99 ps and INL 2.70 / 2.36 / 2.12 / 3.17 ps at tt / slow / slow_cold / fast; INL 2.71 to 3.32 ps in the 8 mismatch samples; no divider slip | extracted rotator (Magic's netlist with its couplings under 0.2 fF grounded; docs/datasheet.md, "Drawn rotator") | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| drawn rotator: largest step (rotator_drawn_step, at most 12.5 ps at tt, slow, fast), DRC, LVS, area, wiring | 8.17 / 7.76 / 8.97 ps at tt / slow / fast; 0 DRC violations, 448 devices and 30 ports match; 23,110 um2; 1,085 fF of extracted wiring; the layout fault caught by lvs; SIGNOFF PASS | extracted rotator (Magic's netlist) | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/rotator.toml`) |
| sampler setup plus hold, 100 mVppd (sampler_aperture, at most 20 ps at slow and slow_cold) | 14.75 ps at slow, 6.25 ps at slow_cold (0.25 ps search steps) | schematic | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| drift: +300 ppm, clock-path delay fast to slow in 100 us, PRBS31 (drift_errors, drift_bits) | 0 errors in 10^7 PRBS31 bits at tt, slow, slow_cold and fast | model, an estimate at its stated jitter and noise | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| jitter tolerance at 400 kHz and 20 MHz, 300 ppm (jtol_400khz at least 1.0 UIpp; stretch jtol_20mhz at least 0.2) | 400 kHz: 1.49 / 1.47 / 1.52 / 1.51 UIpp; 20 MHz: 0.60 / 0.73 / 0.70 / 0.66 UIpp (tt / slow / slow_cold / fast; no error in 10^7 bits) | model | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| lock from reset at +300 / -300 ppm (lock_pos300ppm, lock_neg300ppm, at most 20 us) | 6.30 / 7.33 us at tt, 6.30 / 6.31 at slow, slow_cold and fast | model | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| random jitter and noise that the model assumes (model_rj, model_noise) | RJ 0.378 / 0.394 / 0.389 / 0.368 ps rms, noise 4.22 / 3.50 / 4.67 / 5.09 mV rms (tt / slow / slow_cold / fast) | schematic (.noise of the clock path and the front end) and the far end's stated 0.3 ps rms | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| logic's bench: failed checks, 1,000 ppm time-out flag, unknown outputs after reset (logic_failures, logic_timeout_flag, logic_reset_unknowns) | 0 failed checks, flag raised at 1,000 ppm, 0 unknown outputs | Verilated logic and link model; Icarus | the clean-clone `.ci/run` of commit f1442cf (`signoff run signoff/periodlock.toml`) |
| the logic through the OpenROAD flow (flow_* rows) | not built yet (signoff/pending) | | |
| tests of the measurers, the model, the channel and the bench helpers | 298 passed, 0 failed (4 listed misses of the model's tests, printed apart: tests/model) | | `make test` in the clean-clone `.ci/run` of commit f1442cf |

The lane bench characterises the blocks at its corner (benches/blocks/characterise.sh: the pulse response,
the rotator's code-to-phase table, the clock-path delays, the sampler's aperture and the noise), runs the
link model's lock from reset with the Verilated logic on those figures, and holds the transistor lane's four
rotators at the code that the logic found; it then compares the lane's outputs with the bits sent and the
model's eye with the lane's. A lane run is a short transistor run: it proves no error rate. The model's
error counts are estimates at the random jitter and noise that it prints.

Only `signoff run`'s last line signs off: SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item
is on signoff/pending, which CI prints. Everything not met or not built yet stands in
[signoff/pending](signoff/pending) with its reason.

## What this cut holds, and what it does not

- Every leaf block of the data path is transistors (npn13G2, sg13_lv, the kit's rsil, rppd, rhigh, cap_cmim
  and ESD diodes, estimated wire loads: inside the blocks that drive them, or in circuits/slice.sp between
  the others); each block's header gives its topology, sizes and corner figures, docs/interfaces.md the
  levels and timing between blocks, docs/failures/ each design failure met with its cause and fix.
- The phase rotator is drawn (layout/rotator.py, from the kit's cells; docs/plots/rotator_layout.png): it
  passes the kit's DRC and LVS in signoff/rotator.toml, and its extraction carries its wires in every bench
  in place of the estimate; its planted layout fault is caught by LVS.
- The logic (rtl/, SystemVerilog): word builder, Alexander early/late with a majority vote, a second-order
  loop, the retimed rotator decoder, a lock detector, the bring-up sequencer, PRBS7/PRBS31 and a register
  block (docs/interfaces.md, "Logic"); its bench `logic` checks it against worked sequences, around the
  model, and for unknown outputs after reset in Icarus.
- The link model (model/, docs/model.md): bit by bit around the Verilated logic, on each corner's block
  figures; bench `model` gives the drift, jitter-tolerance and lock rows.
- Not built yet, each listed in signoff/pending: the logic's OpenROAD flow, the eye-width scan, the three
  other faults and the datasheet's later figures; and the figures of the project's own
  that are not met (the lane's CPU seconds a bit, the rotator table's CPU time, CI's time).

## Two commands

On a fresh machine of the project's kind (Debian, run as root, with the tools listed below on PATH):

    make setup lane     # installs the Debian packages, builds the tools and the model, runs the whole lane at typical
    make setup check    # installs, builds, draws the rotator, runs the tests, then both sign-off runs (what .ci/run does)

`make layout` draws the rotator; `make unit NAME=sampler CORNER=slow` runs one block's design-time deck (benches/unit/); `make plots`
regenerates docs/plots from fresh runs.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`): it runs the benches at the corners of
  signoff/periodlock.limits.toml (the specification's limits, a locked copy) and holds each figure to its
  limit; for the drawn rotator (signoff/rotator.toml, with signoff/rotator.limits.toml) it also runs the
  kit's KLayout DRC deck, Magic's extraction with netgen's LVS, and the layout fault. Its last line is the
  verdict, and only SIGNOFF PASS is signed off.
- The klayout Python module with the kit's PCell library (SG13_dev, under
  `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python`) for the layout script, layout/rotator.py (`make layout`
  runs it with `$PYTHON_EXE`, or python3 where that is unset).
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2: the npn13G2, sg13_lv, rsil, rppd,
  rhigh, cap_cmim and ESD models).
- g++ (C++17) and make for the measurers (tools/), the model and the tests; Verilator 5 for the model and the
  logic's bench, Icarus Verilog (iverilog -g2012) for its reset test, Yosys with read_slang for its structure
  check; gnuplot for the plots; python3 only for the generators of committed files (tests/channel/channel_fit.py,
  tests/cases/make_model_cases.py, make_handmade_tt.py), which no build, test or bench runs; renice (bsdutils)
  and ps (procps), with which the model, rotator and sampler benches give the lanes the cores first
  (`make setup` installs g++, make, gnuplot-nox, verilator, python3, bsdutils and procps from Debian; the
  Verilator, Icarus and Yosys of the project's machines come first on PATH).

## Layout of the repository

| Folder | What it holds |
|---|---|
| circuits/ | one leaf block a file, hand-written SPICE subcircuits with their topology and sizes in the header; slice.sp is the hierarchy and the wires between blocks |
| layout/ | rotator.py: the drawn phase rotator, placed and wired by one script from the kit's cells (its header draws the floorplan); `make layout` writes build/layout/rotator.gds, which is never committed |
| rtl/ | the logic, SystemVerilog, one module a file (top: periodlock_logic) |
| model/ | the link model, C++17 around the Verilated logic |
| benches/ | signoff's benches: channel.sp (.ac), lane/ (the whole lane), model/, rotator/ (the 64-code table), sampler/, logic/; blocks/ (the characterisation that feeds the model); models/ (tx, channel, phases: the outside world); unit/ (design-time block decks) |
| tools/ | C++ measurers: ngspice raw reader, eye width, bit check against the PRBS, the far end's PWL, the rotator table and its steps and INL, the pulse-response fit, the unit decks' terminal-voltage check, the comparison of two runs' zero crossings |
| tests/ | tests of the measurers (tests/tools), the model (tests/model), the channel model (tests/channel) and the characterisation's helpers (tests/blocks); tests/cases: parameter files the project writes; tests/faults: the planted faults (patches that signoff applies to a copy) |
| signoff/ | periodlock.toml (the configuration), rotator.toml (the drawn rotator, kind analog), periodlock.limits.toml and rotator.limits.toml (the locked limits), pending |
| docs/ | datasheet.md, interfaces.md (levels between blocks), failures/ (design failures met, cause and fix), plots/ |
