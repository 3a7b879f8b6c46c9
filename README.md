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

| Figure | Value | From | Run |
|---|---|---|---|
| channel loss at 5 GHz (row channel_loss, 6.8 to 7.2 dB) | 7.00 dB, met | bench model, ngspice .ac | `signoff sim signoff/periodlock.toml channel --corner tt`, commit 7207a4e |
| lane errors and bits at typical (rows lane_tt_errors, lane_tt_bits) | 0 errors in 297 bits (200 data, 97 edge), met | schematic, code 8 set by the bench | `signoff sim signoff/periodlock.toml lane --corner tt`, commit b10d027 |
| lane errors and bits at each corner (rows lane_errors, lane_bits) | 0 errors at tt, slow, slow_cold and fast, in 297 to 299 bits each (200 data, 97 to 99 edge) | schematic, code 8 set by the bench (the rows ask for the extracted rotator and the logic's codes: signoff/pending) | `signoff sim ... lane --corner C`, commit b10d027 |
| eye width at the data-sampler input (row eye_width, slow corners) | 0.938 UI slow, 0.949 UI slow_cold (0.956 tt, 0.946 fast) | schematic | the same runs |
| energy per bit at typical (stretch row energy_per_bit, at most 15) | 11.73 pJ/bit (117.3 mW: 44.6 mA from vcc, 4.71 mA from vdd) | schematic, the lane's supply currents | the tt run above |
| rotator: monotonic codes, largest step, INL (tt) | 64 of 64, 9.5 ps, 2.8 ps | schematic, design-time deck, not a signoff bench | `make unit NAME=rotator CORNER=tt`, commit 2df797d |
| sampler setup plus hold, 100 mVppd (slow / slow_cold) | 13.2 / 6.6 ps | schematic, design-time deck, not a signoff bench | `make unit NAME=sampler CORNER=slow`, commit 38ef073 |
| slice supply, sum of the blocks' unit decks (tt) | 45.1 mA from vcc, 5.2 mA from vdd: 119 mW, 11.9 pJ/bit | schematic, unit decks, not the lane | docs/datasheet.md |
| tests of the measurers and the channel | 125 passed, 0 failed | | `make test` |

The lane bench runs every block as transistors from the receive pads to the 1:5 outputs, with PRBS7 through
the channel, and compares the five words whose word-clock edge falls between 12 and 32 ns after finding the
latency: the 200 data bits, and the edge bits wherever the sent bits on both sides of them are equal. The
lane's edge counts come from the same runs' raw files, measured again after the edge comparison was added.
A corner's run takes 34 to 41 minutes on this machine, four at once (docs/datasheet.md, "Lane", gives every
corner's figures and run time), so the whole CI run takes about as long as its slowest corner: the
clean-clone run of `.ci/run` (empty HOME) at commit d56c908 took 2608 s and ended SIGNOFF OPEN, with the
lane's figures above at every corner, to the last digit. That is over the 30 minutes that the specification
aims at. docs/results.sh prints a whole sign-off run's own table (build/signoff/periodlock/spec/table.md)
under the commit it ran; the rows above were written from such runs by hand.

Only `signoff run`'s last line signs off: SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item
is on signoff/pending, which CI prints. Everything not met or not built yet stands in
[signoff/pending](signoff/pending) with its reason.

## What this cut holds, and what it does not

- Every leaf block of the data path is first-cut transistors (npn13G2, sg13_lv, the kit's rsil, rppd,
  rhigh, cap_cmim and ESD diodes, estimated wire loads); each block's header gives its topology and sizes,
  docs/interfaces.md the levels between blocks, docs/failures/ each design failure met with its cause and fix.
- The lane bench sets the rotator codes itself (code 8, chosen from the clock path's delay against the
  data's arrival: docs/datasheet.md, "Rotator code of the lane bench"); the logic that finds them is not
  built yet.
- Not built yet, each listed in signoff/pending: the logic and its flow, the link model, the corner
  margins of the lane, the drawn rotator, the rotator and sampler benches under signoff,
  the eye-width scan, the four faults, and the datasheet's later figures.
- A lane run is a short transistor run: it proves no error rate. It compares a stated count of bits (200
  data bits and 97 to 99 edge bits at each corner); a rate will come from the model, as an estimate at
  its stated noise and jitter.
- The lane is error-free at every corner at the bench's code 8; the corner margins are not reviewed yet
  (no code or margin scan), so the corners stand in signoff/pending as a part not carried yet.

## Two commands

On a fresh machine of the project's kind (Debian, run as root, with the tools listed below on PATH):

    make setup lane     # installs the Debian packages, builds the tools, runs the whole lane at typical (~35 min)
    make setup check    # installs, builds, runs the tests, then the whole sign-off run (what .ci/run does)

`make unit NAME=sampler CORNER=slow` runs one block's design-time deck (benches/unit/); `make plots`
regenerates docs/plots from fresh runs.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`): it runs the benches at the corners of
  signoff/periodlock.limits.toml (the specification's limits, a locked copy) and holds each figure to its
  limit. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2: the npn13G2, sg13_lv, rsil, rppd,
  rhigh, cap_cmim and ESD models).
- g++ (C++17) and make for the measurers (tools/) and tests; gnuplot for the plots (`make setup` installs
  g++, make and gnuplot-nox from Debian).

## Layout of the repository

| Folder | What it holds |
|---|---|
| circuits/ | one leaf block a file, hand-written SPICE subcircuits with their topology and sizes in the header; slice.sp is the hierarchy only |
| benches/ | signoff's benches: channel.sp (.ac), lane/ (the whole lane, a command bench); models/ (tx, channel, phases: the outside world); unit/ (design-time block decks) |
| tools/ | C++ measurers: ngspice raw reader, eye width, bit check against the PRBS, the far end's PWL |
| tests/ | tests of the measurers (tests/tools) and of the channel model (tests/channel) |
| signoff/ | periodlock.toml (the configuration), periodlock.limits.toml (the locked limits), pending |
| docs/ | datasheet.md, interfaces.md (levels between blocks), failures/ (design failures met, cause and fix), plots/ |
