* clock: clock-path delay from the phases to the samplers' clock pins, rotator 0 at code 0, for the model
*
* Run by benches/blocks/characterise.sh at three corners: the corner of $SIGNOFF_HEADER, and the fast and
* the slow corner, whose headers the script writes from $SIGNOFF_HEADER by exchanging the kit's corner
* sections (the .lib lines of MOS, RES, CAP, HBT and DIO), the temperature and the parameters vdd and vcc
* (fast: ff, bcs, -40 C, vdd 1.26 V, vcc 2.625 V; slow: ss, wcs, 105 C, vdd 1.14 V, vcc 2.375 V, as the
* limits file's corners set them). The script replaces $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT.
* Stimulus: the bench's eight phases (benches/models/phases.sp: each side a trapezoid between vcc and
* vcc - 0.3 V behind 100 ohm onto a 30 fF wire, 25 ps 20-80 % edges, 400 ps), tshift = 0 as in the lane.
* DUT and loads: benches/blocks/clockpath.inc (rotator 0 at code 0, clkbuf 0, two samplers, div2, two
* demux12).
* Measured on the second period (ph0p - ph0n rises at k x 400 ps; the edge at 0.8 ns), 1.1 ns in all, with
* ngspice's step at most 4 ps (a trial at tt against a 1 ps step: delays within 0.1 ps; on the third and
* the fourth period they moved by less than 0.05 ps):
*   clk_delay_ps       ph0p - ph0n rising zero crossing to ck0p - ck0n rising zero crossing (the data
*                      samplers D0's edge), the contract's rotator_phase_ps[0] convention
*   clk_fall_ps        the same for the falling crossings (D2's edge)
*   clk_delay1_ps      the rising delay on the first period (0.4 ns), to show how far the start has settled
*   clk_slew_v_per_ps  d(ck0p - ck0n)/dt at that rising crossing (V/ps), 100 mV over the time from -50 to +50 mV, for the clock-path jitter
*   clk_vppd           ck0p - ck0n peak to peak on the second period
*   ph0_rise_ps        the time of ph0p - ph0n's rising crossing used (at the rotator's pins), for the
*                      phase origin

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/models/phases.sp
.include $ROOT/benches/models/iref.sp

*** stimulus: the eight phases ***
Xph ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vccl vss phases

*** DUT and its loads ***
.include $ROOT/benches/blocks/clockpath.inc

.control
set num_threads=1
save v(ph0p) v(ph0n) v(ck0p) v(ck0n)
tran 2p 1.1n 0 4p
let vph = v(ph0p) - v(ph0n)
let vck = v(ck0p) - v(ck0n)
* a failed meas keeps its old value: each is preset to a value that the checks below reject
let tph1 = -1
let tph2 = -1
let tphf = -1
let tck1 = -1
let tck2 = -1
let tckf = -1
meas tran tph1 when vph=0 rise=1 td=0.3n
meas tran tph2 when vph=0 rise=1 td=0.7n
meas tran tphf when vph=0 fall=1 td=0.9n
meas tran tck1 when vck=0 rise=1 td=$&tph1
meas tran tck2 when vck=0 rise=1 td=$&tph2
meas tran tckf when vck=0 fall=1 td=$&tphf
* slew: the time between vck = -50 mV and +50 mV around that crossing
let tsa = -1
let tsb = -2
let tsfrom = tck2 - 30e-12
meas tran tsa when vck=-0.05 rise=1 td=$&tsfrom
meas tran tsb when vck=0.05 rise=1 td=$&tsfrom
let slew = 0.1/(tsb - tsa)
meas tran ckmax max vck from=0.7n to=1.1n
meas tran ckmin min vck from=0.7n to=1.1n
let clk_delay_ps = (tck2 - tph2)*1e12
let clk_delay1_ps = (tck1 - tph1)*1e12
let clk_fall_ps = (tckf - tphf)*1e12
let clk_slew_v_per_ps = slew*1e-12
let clk_vppd = ckmax - ckmin
let ph0_rise_ps = tph2*1e12
let ok = (tph1 gt 0) * (tph2 gt 0) * (tphf gt 0) * (tck1 gt tph1) * (tck2 gt tph2) * (tckf gt tphf) * (tsb gt tsa)
if ok
  echo "clk_delay_ps = $&clk_delay_ps"
  echo "clk_fall_ps = $&clk_fall_ps"
  echo "clk_delay1_ps = $&clk_delay1_ps"
  echo "clk_slew_v_per_ps = $&clk_slew_v_per_ps"
  echo "clk_vppd = $&clk_vppd"
  echo "ph0_rise_ps = $&ph0_rise_ps"
else
  echo "clock: a crossing was not found"
end
.endc
.end
