# periodlock: signal levels between blocks

The contract that every block of circuits/ is designed to. A block meets its side of it at every corner of
the specification (tt; slow: ss, wcs, 105 C, vcc 2.375, vdd 1.14; slow_cold: the same at -40 C; fast: ff,
bcs, -40 C, vcc 2.625, vdd 1.26). Figures here are targets, not measurements.

## Supplies and bias
- `vcc` 2.5 V for npn13G2 current-mode logic, `vdd` 1.2 V for sg13_lv CMOS, `vss` ground.
- `iref`: 100 uA, the one current from outside the IP, sourced into the `bias` block's `iref` pin by the
  chip's bias block: a simple sg13_hv PMOS mirror output from vcc (w 100 um, l 2 um, 10 fingers; bulk at
  vcc) with about 100 fF of route to the pin. Every deck feeds iref through the bench model of that source,
  benches/models/iref.sp (`iref_src`, steady; `iref_ramp`, switched on over a ramp for the power-up decks),
  never through an ideal current source. Output resistance and headroom (benches/unit/iref.sp, `make unit
  NAME=iref CORNER=...`, schematic, the kit's sg13_hv models; headroom: the voltage across the source at
  which its current is 1 % below its value with 1.0 V across):

  | | tt | slow | slow_cold | fast |
  |---|---|---|---|---|
  | output resistance at the pin at 1.8 V / 1.96 V (Mohm) | 1.06 / 0.66 | 0.60 / 0.15 | 0.83 / 0.39 | 1.36 / 1.04 |
  | current at 1.8 V (uA) | 99.8 | 99.6 | 99.6 | 99.9 |
  | headroom the source needs (V) | 0.36 | 0.40 | 0.33 | 0.32 |

  The pin sits at 1.82 V at tt, 1.72 V at slow, 1.97 V at slow_cold and 1.90 V at fast (benches/unit/bias.sp
  at each corner, schematic, circuits/bias.sp with its loop compensated, fed by this source), so the source
  has 0.68, 0.65, 0.40 and 0.72 V across it, against the 0.36, 0.40, 0.33 and 0.32 V it needs: the margin is
  smallest at slow_cold, 0.07 V. A cascode would need about twice
  the headroom and does not fit at slow_cold. A 1.2 V sg13_lv device cannot be the source: its drain would
  see the whole vcc while the pin is low at power-up.
- `vb`: the base line of the npn13G2 tail sources, 0.990 V at tt (1.075 slow_cold, 0.939 slow, 1.026
  fast; benches/unit/bias.sp, schematic): Vbe of the reference device plus iref x Rref (0.2 V). A tail is an npn13G2 with its base on `vb`
  and an rppd emitter resistor to `vss` (rppd, as Rref is, so that the ratio holds over temperature; rsil
  drifts 3100 ppm/K); at the reference density, Nx = I / 100 uA and Re = 0.200 V / I; its collector stays
  at 0.45 V or more. The exact rule and a table are in circuits/bias.sp. Each block states its tails.
- `vtt`: the receive termination centre tap, the common mode of the pads and of the CTLE input,
  vcc - 0.45 V at tt (0.40 to 0.50 V below vcc over the corners), low impedance, made by `bias`.
- Every npn13G2 keeps Vce below 1.6 V at vcc = 2.625 V (fast corner), on both sides of every pair, including
  the side that is off (its collector is at vcc).

## Levels
| Net | Driven by | Levels |
|---|---|---|
| pads `padp/padn` | far end through the channel | common mode vtt; the far end sends 800 mVppd (into a matched 100 ohm load) |
| CTLE in | rx_term | common mode vtt |
| CTLE out, cml_buf in | ctle | CML top level: common mode about vcc - 0.2 V |
| data bus `dp/dn` (sampler data in) | cml_buf | CML top level: high at vcc, common mode vcc - 0.15 V, up to 600 mVppd |
| phases `ph0p..ph3n` | bench model `phases` | CML top level: each side between vcc and vcc - 0.3 V, 600 mVppd, 100 ohm source a side, real edges |
| rotator out, clkbuf in | rotator | CML top level, common mode about vcc - 0.15 V; swing dips at the interpolator's middle weights |
| sampler clocks `ckp/ckn` | clkbuf | emitter-follower level: common mode about vcc - 0.15 V - Vbe (1.5 V at tt, tracks Vbe), 400 to 600 mVppd |
| sampler out `qp/qn`, demux12 data in | sampler (its slave latch, 625 ohm a side) | CML top level: high at vcc, common mode vcc - 0.125 V, about 500 mVppd |
| div2 in | clkbuf of rotator 0 | as the sampler clocks |
| demux clocks (div2 `ip/in`, `qp/qn`) | div2 | emitter-follower level, as the sampler clocks, 1.25 GHz, I leads Q by 90 deg (200 ps) |
| demux12 outputs, c2mos in | demux12 (data), div2 (the CMOS clock) | emitter-follower level, as the sampler clocks, 300 to 600 mVppd; 1.25 Gb/s data or the 1.25 GHz clock |
| c2mos out | c2mos | 1.2 V CMOS, rail to rail |
| deser5 `ck`, div5 `ck` | c2mos of div2's I or Q output | 1.2 V CMOS, 1.25 GHz |
| `ck5`, `ck250` | div5 | 1.2 V CMOS, 250 MHz |
| rotator lines `sa*`, `sb*`, `t*`, `rstn` | logic (the bench for now) | 1.2 V CMOS, static between code changes |
| CTLE peaking lines `pk1..pk3` | logic (`ctle_o`; the bench for now) | 1.2 V CMOS, static; a thermometer code, setting s has pk1..pk_s high (circuits/ctle.sp) |

## Timing
- UI 100 ps. Phases: ph0p 0 deg, ph1p 45, ph2p 90, ph3p 135 of 400 ps (50 ps apart); each `n` is its `p`
  plus 180 deg.
- Rotator r at code c: phase (c + 8 r) mod 64 in steps of 6.25 ps with CODE_OFFSET 0 (after reset); with
  CODE_OFFSET o the data rotators 0 and 2 stand at c + o and c + o + 16 and the edge rotators 1 and 3 stay at
  c + 8 and c + 24, c the loop's code. Rotator 0 clocks data samplers 0 (on ckp
  rising) and 2 (on ckn rising, 200 ps later); rotator 2 data 1 and 3 (100 and 300 ps); rotator 1 edge 0 and 2
  (50 and 250 ps); rotator 3 edge 1 and 3 (150 and 350 ps).
- Rotator selector lines: A selects 0/90/180/270 deg by `sa0..sa3` (one high), B selects 45/135/225/315 deg
  by `sb0..sb3` (one high); `t0..t7` thermometer, lines high = weight of B in eighths. In octant k = c div 8
  the selectors hold phases k and k+1 (in 45 deg steps); with m = c mod 8, B's weight is m/8 in an even
  octant and (8 - m)/8 in an odd one.
- A sampler is a positive-edge master-slave flip-flop: its output moves just after its clock's rising edge.
- CMOS word path (circuits/slice.sp): the shift clock `cks` is div2's I through the clock c2mos; each data
  stream moves just after its demux12's clock edge (D0/E0 at 200 ps, D1, D2, E1, E2 at 400 ps, D3/E3 at
  600 ps, mod 800 ps after I) plus the data c2mos. At the deser5 pins the streams therefore change about
  200 ps after (D0/E0), 400 ps after (D1, D2, E1, E2) and 200 ps before (D3/E3) a rising edge of `cks`
  (chained deck benches/unit/chain.sp with the sampler and demux12 of this cut: D0/E0 229 to 252 ps after,
  D3/E3 146 to 163 ps before, at tt and fast with vdd 5 % low, slow and slow_cold; that budget is in the
  header of circuits/demux12.sp, the one before this cut, 192 to 212 and 184 to 194 ps, in the header of
  circuits/deser5.sp). deser5 takes d on the rising edge of
  `ck`: d must not change between the setup and hold times given in its header (pin-referred).
- `ck5` must rise within deser5's load window after a `ck` rising edge (its header); div5 puts it half a
  ck period plus a gate path after the ck rising edge that moved its divider (695 ps at tt; its header).
- Reset: `rstn` low (asynchronous) holds `ck5` and `ck250` low within 27 ps (div5 unit deck, tt); after `rstn` rises
  (at any time: div5 synchronises the release), div5's divider first moves on the second `ck` rising edge
  (on the first for a release up to about 100 ps after a `ck` rising edge) and `ck5` rises half a period
  plus the gate path after it, then every fifth. `ck` must run for the release to take effect.
- Pin loads: div5's `ck` pin is two 0.6/1.2u inverters (one for the divider, one for the retiming
  flip-flop); deser5's `ck` and `ck5` pins one 0.4/0.8u inverter each, its `d` pin one 0.3/0.6u.

## Logic (rtl/, top module `periodlock_logic`)
The digital loop on the slice's word clock. Port list (the link model, model/, and the logic's benches are
written to it; the logic's own files give the detail):

| Port | Dir | Width | What |
|---|---|---|---|
| `clk_i` | in | 1 | ck250 from the slice's div5, 250 MHz; everything in the logic runs on it (125 MHz by an enable) |
| `rst_ni` | in | 1 | the port's reset, active low, asserted asynchronously, released through a two-flop synchroniser on `clk_i` |
| `data_i` | in | 40 | the slice's `d0..d39` (bit 0 first in time), registered on `clk_i` |
| `edge_i` | in | 40 | the slice's `e0..e39` (edge bit i lies between data bits i and i+1; bit 39 between data bit 39 and the next word's bit 0) |
| `reg_we_i`, `reg_addr_i[4:0]`, `reg_wdata_i[15:0]` | in | | register writes, synchronous on `clk_i` |
| `reg_rdata_o[15:0]` | out | 16 | register read data of `reg_addr_i`, combinational from registers; a read is a two-cycle access: the control logic holds `reg_addr_i` for two `clk_i` cycles and takes `reg_rdata_o` at the second edge (flow/constraint.sdc times the address-to-data path so) |
| `rot_o` | out | 64 | the rotator lines, registered: rotator r at `rot_o[16r +: 16]` = {t7..t0, sb3..sb0, sa3..sa0} |
| `code_o` | out | 6 | rotator 0's code: c + o, the loop's code c plus CODE_OFFSET o; rotators 1 and 3 stand at c + 8 and c + 24, rotator 2 at c + o + 16 (mod 64), so rotator r is at code_o + 8 r only with CODE_OFFSET 0 |
| `lock_state_o` | out | 2 | 0 searching, 1 integrator settled, 2 phase locked |
| `locked_o` | out | 1 | lock_state_o == 2 |
| `timeout_o` | out | 1 | sticky time-out flag of the bring-up sequencer |
| `integ_o` | out | 16 | the loop's integrator (signed; its scale is given in the loop's header) |
| `prbs_err_o` | out | 16 | the PRBS checker's error counter (saturating) |
| `prbs_o` | out | 80 | the PRBS generator's word, at the 125 MHz enable (bit 0 first in time) |
| `word_en_o` | out | 1 | the 125 MHz enable: high in the `clk_i` cycle in which an 80-bit word is complete |
| `ctle_o` | out | 3 | the CTLE's peaking lines pk1..pk3 (`ctle_o[0]` = pk1), registered, a thermometer code: setting s (0..3) has pk1..pk_s high (0: 000, 1: 001, 2: 011, 3: 111); the setting is CTLE[1:0] (reset 2), or the adaptation's with CTLE[2]; the link model reads it as `Logic::ctle()` |

Conventions: a higher code moves every sampling clock later (6.25 ps a code). Alexander on data bits a
(earlier), b (later) and the edge bit t between them: a != b and t == a means the edge sample came before the
transition, the clocks are early, and the loop raises the code; a != b and t == b, late, lowers it.

Reset: the port's reset drives both the slice's `rstn` and the logic's `rst_ni`. While it is low, div5 makes no
ck250 and the logic is held in reset asynchronously; once it rises, div5 starts ck250 and the logic leaves
reset on the second ck250 edge through its two-flop synchroniser (rtl/pl_reset_sync.sv). The logic never
drives `rstn`: logic on ck250 could not release a reset that stops ck250.

Codes: the loop's code c is the edge rotators' base (rotator 1 at c + 8, rotator 3 at c + 24); the data
rotators 0 and 2 stand at c + o and c + o + 16, with o = CODE_OFFSET (0 after reset), so that an eye-width
scan moves the data samplers while the loop keeps tracking on the edges. `code_o` is rotator 0's code. Each
rotator's decoder moves one code a word; a step across an octant boundary takes two `clk_i` cycles (up:
thermometer line, then the selector; down: the selector, then the thermometer line), the changing selector's
half carrying no current. From the clk_i edge that registers a word's last 40 bits to `rot_o`: 7 edges (28
ns; 8 for a boundary step's second half); the slice's own delay comes on top.

Registers (rtl/pl_regs.sv gives every bit; reset values lock from reset at +-300 ppm):

| Addr | Name | Bits | Reset |
|---|---|---|---|
| 0x00 | CTRL | [0] enable, [1] freeze, [2] force, [3] prbs31 (0: PRBS7), [4] prbs_inv, [5] any_data (phase lock without the PRBS condition); [8] err_clr, [9] restart (write 1: one-cycle pulse) | 0x0001 |
| 0x01 | GAIN | [3:0] kp_shift (Kp = 2^kp_shift / 4096 code a vote), [7:4] ki_shift (Ki = 2^ki_shift / 4096 code a word a vote), [8] ki_en | 0x013b (11, 3, 1) |
| 0x02 | LOCK_WIN | [3:0] window 2^w words (4..12), [7:4] windows to enter a state, [11:8] windows to leave it | 0x0427 (128 words, 2, 4) |
| 0x03 | LOCK_ITHR | settle threshold on the integrator's change over a window (LSB) | 0x0100 |
| 0x04 | LOCK_VOTE | [7:0] most \|net vote\| a window, [15:8] fewest voting words a window | 0x2010 |
| 0x05 | LOCK_ILIM | largest \|integrator\| of a settled loop (2048 LSB = 391 ppm) | 0x0800 |
| 0x06 | TIMEOUT | [7:0] training time-out in 256-word units (0: none), [15:8] words held before training | 0x100a (20.48 us, 16 words) |
| 0x07 | FORCE_CODE | [5:0] code that force walks to, one code a word | 0x0000 |
| 0x08 | CODE_OFFSET | [5:0] data rotators' offset, two's complement | 0x0000 |
| 0x09 | LOCK_PERR | [7:0] most words with a PRBS error in a window for phase lock | 0x0000 |
| 0x0A | FREQ_DET | [0] the frequency detector on (0: off, the logic as without it), [1] check: a window with a PRBS error word in its second half does not count and the next starts from a preset of +3072, -3072, 0 in turn, [7:4] its window 2^w words (4..9), [11:8] counted windows before the hand-off (0 as 1), [15:12] the loop's kp_shift while it acquires; [3:2] read 0; a write takes effect at the next Wait | 0xb162 (off, checked, 64 words, 1, 11) |
| 0x0B | CTLE | [1:0] the CTLE's setting (0 flattest .. 3 most peaking), [2] adapt_en (the search over the four settings, rtl/pl_ctle_adapt.sv; 0: [1:0] drives the CTLE and the logic is as without the adaptation), [3] start (write 1: one-cycle pulse, reads 0), [7:4] track_shift a (2^a words of tracking after each setting, taken 5..12), [11:8] dwell_shift d (2^d words counted at each offset, taken 4..12), [15:12] max_offset m (offsets tried each way, 0 as 1) | 0xc772 (setting 2, off, 7, 7, 12) |
| 0x10 | STATUS | [1:0] lock state, [2] locked, [3] time-out flag (sticky, write 1 to clear), [4] lost-lock flag (sticky, write 1 to clear), [6:5] sequencer state, [11:8] retries | read |
| 0x11 | CODE | [5:0] rotator 0's code, [13:8] the loop's code | read |
| 0x12 | INTEG | the integrator (signed; 1 LSB = 2^-12 code a word = 0.1907 ppm) | read |
| 0x13 | PRBS_ERR | the checker's error count (saturating; an isolated bit error counts 3) | read |
| 0x14, 0x15 | LOCK_DI, LOCK_NET | the last window's \|integrator change\| and net vote | read |
| 0x16, 0x17 | PHASE, VOTE | the loop's phase residual (2^-12 code); the last word's early and late counts | read |
| 0x18 | FD_EST | the frequency detector's last estimate, the integrator's unit (signed) | read |
| 0x19 | FD_STATE | [0] acquiring, [1] handed off since the last Wait | read |
| 0x1A | CTLE_STATE | [1:0] the setting on `ctle_o`, [2] busy (the search runs), [3] done, [12:8] the chosen setting's span (codes) | read |
| 0x1B, 0x1C | CTLE_SPAN01, CTLE_SPAN23 | the spans found: [4:0] at setting 0 (2), [12:8] at setting 1 (3) | read |

Phase lock asks for a clean PRBS window (PRBS7 or PRBS31 as CTRL[3] selects, polarity CTRL[4]) unless
CTRL[5] is set: the far end trains with PRBS. The sequencer holds the loop for 16 words after reset, trains,
and after 10 x 256 words without phase lock raises the sticky time-out flag, clears the integrator and trains
again (the retries counted in STATUS). Phase lock is entered on the net vote, the voting words, the
integrator's change and limit, no slew-limited word and the PRBS window (LOCK_VOTE, LOCK_ITHR, LOCK_ILIM,
LOCK_PERR); once locked (the sequencer's Track, which has no time-out) it is lost only on more than
2 pthr + 2 PRBS error words a window (not with CTRL[5]) or the integrator at its saturation (+-4095), in
LOCK_WIN[11:8] windows in a row, so that jitter the loop tracks keeps the lock. A loss of lock in Track goes
back to Train with the integrator kept and sets STATUS[4]; the time-out then acts as from reset. While the
loop is frozen or forced (CTRL[1], CTRL[2], as in the eye scan by CODE_OFFSET) the lock detector judges no
window: the lock state stands, and the lost flag is not set by the scan's errors.

### PRBS7 and PRBS31: polynomials, seeds and polarity (pl_prbs_gen, pl_prbs_check)
Both blocks number bits in the order sent (bit 0 of a word first in time) and use the same recurrences as
the project's bit tools (tools/bits.cpp), which make the far end's stream in the link model and the lane:

| | Polynomial | Recurrence (b[n], n-th bit sent) | Generator's seed | First bits sent |
|---|---|---|---|---|
| PRBS7 (CTRL[3] = 0) | x^7 + x^6 + 1 | b[n] = b[n-7] xor b[n-6] | the first 31 bits of PRBS7 from seven ones, as history (not sent) | from its 32nd bit: 1 1 1 1 0 0 1 0 ... (the 127-bit period begins 1111111 0000001 0000011) |
| PRBS31 (CTRL[3] = 1) | x^31 + x^28 + 1 | b[n] = b[n-31] xor b[n-28] | 31 ones, as history (not sent) | 28 zeros, then 1 1 1 0 ... |

Against ITU-T Recommendation O.150, "General requirements for instrumentation for performance measurements
on digital transmission equipment" (05/96), section 5.8 (the 2^31 - 1 pseudo-random test pattern): that
section generates the pattern in a 31-stage shift register whose 28th and 31st stages are added modulo two
and fed back to the first, and sends the register's output inverted (so its longest run of zeros is 31 and
its longest run of ones 30). The same register without the inversion makes b[n] = b[n-31] xor b[n-28], the
logic's recurrence. So:
- The logic's PRBS31 (pl_prbs_gen, and tools/bits.cpp's far end) is the inverse of O.150's 2^31 - 1
  sequence, not O.150's sequence: inverted bit for bit it is O.150's sequence from the all-ones register,
  entered just after that sequence's run of 31 zeros (worked here for the first 300 bits of each; the
  inverse of an m-sequence is no shift of it, so the difference is real: a checker set for one polarity
  counts every checked bit of the other as an error, 80 a word).
- CTRL[4] (prbs_inv) acts on the checker only: with it set, pl_prbs_check expects the inverted stream
  (its syndrome r[n] xor r[n-31] xor r[n-28] xor 1 is 0 on it), which for PRBS31 is O.150's polarity; with
  it clear (the reset value) the checker expects the logic's own, non-inverted, polarity. The generator
  has no inversion: prbs_o is always the non-inverted sequence. So a far end that sends O.150's 2^31 - 1
  pattern needs CTRL[4] = 1 (and CTRL[3] = 1); the link model's and the lane's far end need CTRL[4] = 0.
- PRBS7: section 5 of that Recommendation has no 2^7 - 1 pattern; the logic's PRBS7 is the non-inverted
  output of x^7 + x^6 + 1, and no standard's polarity is claimed for it. CTRL[4] inverts the checker's
  expectation for PRBS7 in the same way.

What was read for this: public summaries of O.150's section 5.8 and of its convention for inverted
patterns, found with the project's search tool; the Recommendation's own text was not read here. The
logic's side (the recurrences, seeds and the inversion in the checker's syndrome) is read from
rtl/pl_prbs_gen.sv and rtl/pl_prbs_check.sv, and benches/logic checks it: the generator's first 240 bits
against the recurrences, an inverted PRBS31 stream clean with CTRL[4] set and 80 errors a word without it.

### Frequency detector
rtl/pl_freq_detector.sv (its header has the equations, the choice and its figures). Switched by FREQ_DET[0]
(off after reset: with the reset registers the logic is the logic without the detector, cycle for cycle).
When on, at each start of training (the sequencer leaving Wait: after reset, a restart or a time-out) it
counts the loop's code steps S over windows of W = 2^FREQ_DET[7:4] words and at each window's end writes
F = S x 4096 / W (limited to +-4095) into the loop's integrator, the phase rate that the code followed in
the integrator's unit (0.1907 ppm a LSB; quantum 781.25 / W ppm). With FREQ_DET[1] (the check, on in the
reset value; not with CTRL[5] any_data) a window in whose second half the PRBS checker found an error word
(the loop slipped: a false lock at a wrong rate, or beyond the slew) does not count, and the next window
starts from a preset of +3072, then -3072, then 0, in turn. While it acquires the loop runs with Kp =
2^FREQ_DET[15:12] (11, its reset, below +-391 ppm; 12, one code a vote, up to the 781 ppm slew) and the
lock detector is held cleared; one clk_i cycle after the preset of the FREQ_DET[11:8]-th counted window it
hands off: the loop runs on GAIN's gains from the preset integrator, and the lock detector judges it from
its first window as it does without the detector. A loop that finds no clean window (beyond the slew) is
never handed off, and the time-out flag rises as without the detector.

Register settings of the model bench's rows (benches/model/run.sh):

| Case | Registers | Why |
|---|---|---|
| +-300 ppm within 2 us | FREQ_DET 0xb163, LOCK_WIN 0x0425, LOCK_VOTE 0x0810 | one checked 64-word window at Kp 2^11, then 32-word lock windows (four 128-word windows take 4.1 us on their own); LOCK_VOTE's fewest voting words scaled with the window (8 of 32, as 32 of 128); the net-vote and integrator thresholds kept |
| +-700 ppm within 20 us | FREQ_DET 0xc163, GAIN 0x0138, LOCK_ILIM 0x0f00 | Kp 2^12 while acquiring, to follow 0.896 code a word from I = 0; 700 ppm holds 3,670 LSB in I, above the reset LOCK_ILIM (2,048, 391 ppm): 0x0f00 allows 732 ppm; Kp 2^8 (256 LSB) once locked keeps I + Kp under one code a word, so that the loop does not slew (the lock detector asks for no slew in a window); the reset lock windows |
| +1,000 ppm, flag | FREQ_DET 0xc163 with every other register of the two rows above | the most lenient of the settings: the flag must still rise |

### CTLE adaptation
rtl/pl_ctle_adapt.sv (its header has the search, the choice and the settling count). Switched by CTLE[2]
(off after reset: CTLE[1:0] drives `ctle_o` and the logic is the logic without the adaptation, cycle for
cycle). When on, at each entry into phase lock (or when CTLE[2] is set while locked, or on a CTLE[3] start
pulse) it tries the settings 0, 1, 2, 3 in turn, with the lock detector held and the loop tracking: for each
it drives the setting, lets the loop track 2^a words (a = CTLE[7:4], 5..12), then steps the data rotators'
offset from the loop's code (in place of CODE_OFFSET; the edge rotators stay on the loop's code) up from 0
and then down from -1, one code at a time, counting the PRBS checker's error words over 2^d words at each
offset (d = CTLE[11:8], 4..12; counted from the step, so that a step into the next bit, which the
self-synchronising checker sees only as the slip's errors, counts) until one has an error or the offset
reaches +-m (m = CTLE[15:12]). span = hi - lo + 1, 0 when offset 0 has errors. The widest span wins; a
tie goes to the setting nearer the manual setting CTLE[1:0] as it was at the search's start (of two as near,
the lower); with every span 0 the manual setting stays. It ends at the
best setting with 2^a more words of tracking, then releases the lock detector and the data rotators
(CTLE_STATE[3] done). It needs PRBS traffic of the checker's kind (CTRL[3], CTRL[4]; not with CTRL[5]),
and PRBS_ERR counts the scan's errors too: clear it (CTRL[8]) before counting the link's errors. A freeze,
a force, CTRL[5], CTRL[2] low or a loss of lock stop a search, with the manual setting on `ctle_o`.

Settling, words from the start to done (A = 2^a, D = 2^d), at most 5 A + 4 ((2 m + 1)(D + 1) + 66): at the
reset values (a 7, d 7, m 12) 13,804 words (110.4 us); the logic bench measured 760 words against the bound
764 at a 5, d 4, m 2 and 3,480 against 3,484 at a 7, d 7, m 2 (every offset clean to +-m, the worst case).
The spans are the tracking loop's: its dither moves the data samplers with the loop's code, so they are
narrower than a frozen code scan of the same eye (the logic bench's ideal sampler, a 15-code eye, showed
spans of 9 codes at d 6).

The rows without the detector (lock_pos300ppm, lock_neg300ppm, the logic bench's 1,000 ppm case) run on the
reset registers, so their lock judgement is the reset one. A 32-word lock window judges the same bounds on
the net vote and the integrator's change as a 128-word one, so it bounds the rate four times more loosely;
the detector's own estimate is what sets the integrator in those runs.
