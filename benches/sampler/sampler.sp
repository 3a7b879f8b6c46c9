* sampler: setup plus hold of the data sampler for a 100 mVppd step (signoff bench `sampler`)
*
* Run by benches/sampler/run.sh (it replaces $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT); carried over
* from the design-time deck benches/unit/sampler.sp with its criterion, now with the slice's clock buffer,
* bias block and loads in place of the unit deck's bench emitter followers and ideal vb.
*
* Criterion (as benches/unit/sampler.sp, and as cell libraries characterise flip-flops): the output's
* differential zero crossing to the new value no later than 1.1 x tcq_ref after the clock edge, a 10 %
* clock-to-Q push-out; tcq_ref is clock-to-Q for a step set up 200 ps before the edge. Setup: the data
* steps old -> new ts before the clock edge and stays; the least ts that passes. Hold: the data is new from
* 200 ps before the edge and steps back to old th after it; the least th that passes. Each by bisection of
* the bracket [-6, 26] ps (source time): 7 halvings of its 32 ps (0.25 ps; the passing end is kept, so each
* figure is at most 0.25 ps high), on the same 0.25 ps grid as the former bracket [-30, 34] ps with 8
* halvings. An end of the bracket is tested only when no halving showed it (the upper must pass when no
* halving passed, the lower must fail when none failed): a longer setup or hold time never fails where a
* shorter one passes, so a pass and a fail among the halvings show both. 15 trials in all (the reference
* and 7 a search), 21 before (the two ends of each bracket tested first, 8 halvings). Every trial's
* operating point is the same one (the PWLs start at 0 V in each): a first pass (ngspice -D op_only)
* computes it once and writes every node's voltage, and each trial's operating point starts from those
* (.nodeset; ngspice can't name the devices' internal nodes). At tt each trial's operating point then took
* 44 Newton iterations instead of about 1,600 (dynamic, then true gmin stepping); at slow gmin stepping is
* still needed (about 1,700 iterations either way). Against the former search (this deck at commit
* 005f7b8, the same circuits; schematic, ngspice 45, on a machine at a load of 7 to 12): tt 8.50 ps
* (setup 8.692, hold -0.192, tcq_ref 25.3464 ps) both ways, 101.1 against 34.6 CPU s (3.6 of it the first
* pass), in benches/blocks/characterise.sh; slow 14.75 ps (12.7986 + 1.9514, tcq_ref 32.0474) against
* 15.00 ps (12.802 + 2.1983, tcq_ref 32.054), 343 against 272 CPU s, in benches/sampler/run.sh (nice 10):
* the hold search's last halving fell the other way, one 0.25 ps step, the operating point having moved
* within ngspice's tolerances; slow_cold 6.25 ps (setup 8.7275, hold -2.4775, tcq_ref 27.5401 ps) both
* ways, 88.5 against 34.9 CPU s (2.7 of it the first pass; no gmin stepping in the trials, as at tt), and
* fast 5.00 ps (setup 6.1269, hold -1.1269, tcq_ref 20.3478 ps) both ways, 141.2 against 38.4 CPU s, in
* benches/blocks/characterise.sh. The planted circuit fault that this bench catches is now in the clock
* buffer (circuit_clkbuf_load_width, signoff/periodlock.toml gives its runs): the sampler is simulated from
* its extraction (layout/sampler.py), which a patch to circuits/sampler.sp would not reach.
* Each trial is a 0.7 ns transient (ngspice's step at most 2 ps): the output's crossing comes 25 to 32 ps
* after the test edge at the pins (0.61 ns), and the deadline 28 to 35 ps after it.
* Times at the sampler's pins: zero crossings of dp - dn and ckp - ckn (the source-to-pin skew of data
* against clock is taken from the reference run). The decision-only searches of the unit deck are not run
* here (they gave a smaller aperture; the push-out criterion is the one the specification's row takes).
*
* Stimulus:
*   clock: the bench's phase model (benches/models/phases.sp, tshift 200 ps) ph0p/ph0n, CML top level
*     behind 100 ohm with 25 ps 20-80 % edges, standing in for rotator 0's output, into the real clkbuf 0;
*     ckp rises at the pins about 14 ps after each ph0 EMF rise (200 ps + k x 400 ps); the test edge is the
*     one after 0.6 ns (the second: the first, at 0.2 ns, samples the old value).
*   data: 100 mVppd (+-25 mV a side) about the bus common mode vcc - 0.135 V (cml_buf's outputs: high at
*     vcc, low at vcc - 0.27 V), 25 ps linear edges at the source, through 90 ohm a side (cml_buf's output
*     resistance, its R2), onto the rest of the bus as capacitance: the 80 fF wire (circuits/cml_buf.sp,
*     Loads) and six sampler inputs at 8.4 fF a side (the mean of 12.2 fF transparent and 4.5 fF holding,
*     circuits/sampler.sp), 130 fF a side; of the bus's other seven samplers, D2 (on the same clock buffer)
*     is real and those six are this capacitance.
* DUT: data sampler D0 (ckp = ck0p). Its load: its demux12 (D0's, on div2's Q as circuits/slice.sp) with
*   outputs into 50 fF a side (estimate: a c2mos input and wire) and the 20 fF output wire a side.
*   clkbuf 0's load: D0, D2 and div2 (real); div2's other loads as in benches/blocks/clockpath.inc.
* Supplies: ideal sources behind 0.2 ohm on vccl and vddl; iref into the bias block from
* benches/models/iref.sp.
* Prints: tcq_ref_ps, setup_ps, hold_ps, setup_hold_ps (the row's figure), sampler_search_ok = 1 when both
*   brackets held (0 otherwise, and the script fails), and sampler_trials (transients run, the reference's
*   included).

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/models/phases.sp
.include $ROOT/benches/models/iref.sp

*** supplies and bias ***
Vvcc vcc_s 0 {vcc}
Rvcc vcc_s vccl 0.2
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vddl 0.2
Xiref iref vccl vss iref_src
Xbias iref vb vtt vccl vddl vss bias
Vss vss 0 0

*** clock: phase model -> clkbuf 0 ***
Xph ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vccl vss phases tshift=200p
Xcb0 ph0p ph0n ckp ckn vb vccl vss clkbuf

*** data: step pair about the bus common mode, 90 ohm, onto the bus ***
.param amp=0.025 tr=25p t1=400p t2=850p
* (the trials below replace both PWLs by `alter`, with the same amplitude and edges)
Vdcm dcm vss {vcc-0.135}
Vstp ds_p dcm PWL(0 0 25p 0 50p {-amp} {t1-tr/2} {-amp} {t1+tr/2} {amp} {t2-tr/2} {amp} {t2+tr/2} {-amp})
Vstn ds_n dcm PWL(0 0 25p 0 50p {amp} {t1-tr/2} {amp} {t1+tr/2} {-amp} {t2-tr/2} {-amp} {t2+tr/2} {amp})
Rdp ds_p dp 90
Rdn ds_n dn 90
Cbus_p dp vss 130f
Cbus_n dn vss 130f

*** DUT: data sampler D0, and D2 on the same bus and clock buffer ***
XDUT dp dn ckp ckn qp qn vb vccl vss sampler
XsD2 dp dn ckn ckp q2p q2n vb vccl vss sampler
Cwqp qp vss 20f
Cwqn qn vss 20f
Cwq2p q2p vss 20f
Cwq2n q2n vss 20f

*** operating point: a decided state ***
* The data pair starts balanced (the step sources' PWLs start at 0 V and ramp to the old value between
* 25 and 50 ps) and the clock low (the phases shifted by half a period, tshift = 200 ps): at the operating
* point the DUT's master is transparent at zero input, each of its data devices at half current, so the
* HBT model's self-heating (a thermal time constant of about 5 ns, far longer than a trial) starts from
* the average of balanced data, as in the lane. Starts tried on the way, each a different thermal state:
* the master holding whichever value the solver found gave 8.5 to 9.7 ps at tt and 13.3 ps at slow; the
* master held at the old value for all time (a run of old bits far longer than PRBS31's 31) gave 10.6 ps at
* tt and 16.6 ps at slow. The latches that hold at the operating point are bistable and would sit at
* balance (metastable), which a real latch never holds: div2 (no reset; a trial with ngspice's noopiter
* option left it at balance at slow) and the DUT's slave. These initial conditions (without uic: held
* during the operating point, released at t = 0) put them in a decided state, div2's slave high and the
* DUT's slave at the old value (.nodeset did not hold them: the operating point needs gmin stepping,
* which starts afresh). The clock's first edge, at 0.21 ns, samples the old value.
.ic v(xdiv2.sp)={vcc} v(xdiv2.sn)={vcc-0.25} v(qp)={vcc-0.25} v(qn)={vcc}

*** loads: div2 and the two demux12 ***
Xdiv2 ckp ckn cip cin cqp cqn vb vccl vss div2
XmD0 qp qn cqp cqn mD0ap mD0an mD0bp mD0bn vb vccl vss demux12
XmD2 q2p q2n cin cip mD2ap mD2an mD2bp mD2bn vb vccl vss demux12
CmD0ap mD0ap vss 50f
CmD0an mD0an vss 50f
CmD0bp mD0bp vss 50f
CmD0bn mD0bn vss 50f
CmD2ap mD2ap vss 50f
CmD2an mD2an vss 50f
CmD2bp mD2bp vss 50f
CmD2bn mD2bn vss 50f
Ccip cip vss 169f
Ccin cin vss 169f
Ccqp cqp vss 159f
Ccqn cqn vss 159f

*** the operating point's node voltages (nodeset.inc, written by the script from this deck's first pass) ***
.include nodeset.inc

.control
set num_threads=1
* First pass (ngspice -D op_only, benches/blocks/lib.sh deck_op_nodesets): the transient's operating point
* alone (every trial's is the same one: the PWLs start at 0 V in each), every node written to op.raw, from
* which the script writes nodeset.inc for the second pass (this deck without op_only), so that each trial's
* operating point starts at its solution instead of from gmin stepping.
if $?op_only
  set filetype=ascii
  save all
  tran 1p 1p 0 1p
  write op.raw
  quit
end
* The trials move the data source's PWL by `alter` (no reset: the circuit is parsed once); each tran starts
* from its own operating point, which the PWL's first value (0 V, balanced) sets alike in every trial.
let ampv = 0.025
let trh = 12.5e-12
* --- reference: data set 200 ps before the test edge; pin times and tcq_ref
* the test edge: ckp rises at the pins after ph0's rise at 0.6 ns (source)
let tsrc = 600e-12
let t1v = tsrc - 200e-12
let t2v = tsrc + 250e-12
let t1a = t1v - trh
let t1b = t1v + trh
let t2a = t2v - trh
let t2b = t2v + trh
alter @vstp[pwl] = [ 0 0 25e-12 0 50e-12 -$&ampv $&t1a -$&ampv $&t1b $&ampv $&t2a $&ampv $&t2b -$&ampv ]
alter @vstn[pwl] = [ 0 0 25e-12 0 50e-12 $&ampv $&t1a $&ampv $&t1b -$&ampv $&t2a -$&ampv $&t2b $&ampv ]
save v(ckp) v(ckn) v(dp) v(dn) v(qp) v(qn)
tran 1p 0.7n 0 2p
let vck = v(ckp)-v(ckn)
let vq = v(qp)-v(qn)
let vd = v(dp)-v(dn)
let tckpin = -1
let tdpin = -1
let tqref = -1
meas tran tckpin when vck=0 rise=1 td=0.5n
meas tran tdpin when vd=0 rise=1 td=0.3n
meas tran tqref when vq=0 rise=1 td=0.5n
let tcq_ref = tqref - tckpin
let ref_ok = (tckpin gt 0.5e-9) * (tdpin gt 0.3e-9) * (tcq_ref gt 0)
let tcq_ref_ps = tcq_ref*1e12
echo "tcq_ref_ps = $&tcq_ref_ps"
* skew of the data's source-to-pin delay against the clock's, from this run
let dskew = (tckpin - tsrc) - (tdpin - t1v)
set dskew = "$&dskew"
let deadline = 1.1*tcq_ref
set deadline = "$&deadline"
set searches_ok = 1
if ref_ok eq 0
  set searches_ok = 0
end
* --- two searches: 0 setup, 1 hold. Trials 0 .. 6 halve the bracket [-6, 26] ps (source time); trial 7
* tests its upper end only if no halving passed (it must pass), trial 8 its lower end only if none failed
* (it must fail): with both a pass and a fail among the halvings, the ends follow (a longer setup or hold
* time never fails where a shorter one passes).
set ntrials = 1
foreach srch 0 1
  set lo = -6e-12
  set hi = 26e-12
  set seen_pass = 0
  set seen_fail = 0
  set ok = 1
  foreach it 0 1 2 3 4 5 6 7 8
    set run = 1
    if $it lt 7
      let xm_ = ($lo + $hi)/2
      set xv = "$&xm_"
    else
      if $it eq 7
        set xv = "$hi"
        if $seen_pass eq 1
          set run = 0
        end
      else
        set xv = "$lo"
        if $seen_fail eq 1
          set run = 0
        end
      end
    end
    if $run eq 1
      if $srch eq 0
        let t1v = tsrc - $xv
        let t2v = tsrc + 250e-12
      else
        let t1v = tsrc - 200e-12
        let t2v = tsrc + $xv
      end
      let t1a = t1v - trh
      let t1b = t1v + trh
      let t2a = t2v - trh
      let t2b = t2v + trh
      alter @vstp[pwl] = [ 0 0 25e-12 0 50e-12 -$&ampv $&t1a -$&ampv $&t1b $&ampv $&t2a $&ampv $&t2b -$&ampv ]
      alter @vstn[pwl] = [ 0 0 25e-12 0 50e-12 $&ampv $&t1a $&ampv $&t1b -$&ampv $&t2a -$&ampv $&t2b $&ampv ]
      destroy all
      tran 1p 0.7n 0 2p
      let ntr_ = $ntrials + 1
      set ntrials = "$&ntr_"
      let vck = v(ckp)-v(ckn)
      let vq = v(qp)-v(qn)
      let tck = -1
      meas tran tck when vck=0 rise=1 td=0.5n
      * a crossing that never comes keeps tq at 1 s: a fail
      let tq = 1
      meas tran tq when vq=0 rise=1 td=0.5n
      let pass = ((tq - tck) le $deadline) * (tck gt 0.5e-9)
      if $it lt 7
        if pass
          set hi = "$xv"
          set seen_pass = 1
        else
          set lo = "$xv"
          set seen_fail = 1
        end
      else
        if $it eq 7
          if pass eq 0
            set ok = 0
          end
        else
          if pass
            set ok = 0
          end
        end
      end
    end
  end
  if $ok eq 0
    echo "sampler search $srch: the bracket did not hold (a passing lower or a failing upper end)"
    set searches_ok = 0
  end
  set res$srch = "$hi"
end
let setup_ps = ($res0 + $dskew)*1e12
let hold_ps = ($res1 - $dskew)*1e12
let setup_hold_ps = setup_ps + hold_ps
let sampler_search_ok = $searches_ok
let sampler_trials = $ntrials
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "setup_hold_ps = $&setup_hold_ps"
echo "sampler_search_ok = $&sampler_search_ok"
echo "sampler_trials = $&sampler_trials"
.endc
.end
