* frontend.inc: the receive front end with its real load, shared by benches/blocks/pulse.sp (transient)
* and benches/blocks/fe_noise.sp (.noise). Included after the header, the leaf blocks and the bench
* models (tx, phases, iref); the including deck supplies the far end's input source Vdin on node din, and
* (through frontend_setup.inc, which benches/blocks/characterise.sh writes into each run's folder) the
* channel between the far end and the pads, `Xch txp txn padp padn 0 CHANNEL` with its model file (one of
* benches/models/channel.sp, channel_3db.sp, channel_16db.sp), and the CTLE's peaking lines pk1 pk2 pk3 at
* the run's setting: setting s ties pk1 .. pk_s to vddl and the others to vss, each through 1 kohm, as a
* CMOS driver holding them (as the rotator's code lines are driven in the other benches).
*
* far end (benches/models/tx.sp: 50 ohm a side, 200 fF pads, AC coupled) -> channel -> rx_term (pads, ESD,
* 100 ohm to vtt) -> ctle (peaking set by pk1 .. pk3) -> cml_buf -> the data bus dbp/dbn -> the eight
* samplers' data inputs, as circuits/slice.sp wires them.
*
* Load of the bus, as in the slice: eight samplers (circuits/sampler.sp), each clocked as in
* circuits/slice.sp by one of four clkbufs; plus the bus wire, 80 fF a side (the estimate in
* circuits/cml_buf.sp, "Loads"; circuits/slice.sp adds no bus wire, so the lane runs without it).
* The clkbufs' inputs come from the bench's phase model (benches/models/phases.sp: CML top level,
* 100 ohm, 25 ps 20-80 % edges), phase r into clkbuf r: it stands in for rotator r at code 8 r (rotator r
* at code 8 r puts out phase r, 45 r degrees, delayed; the rotator's own edge shape is not in this deck).
* So the samplers switch as in the lane, half of them transparent and half holding at any instant, with
* their clock kickback onto the bus. Each clkbuf carries its real load (two samplers' clock pins and its
* 40 fF wire, inside clkbuf.sp); clkbuf 0's div2 load is its estimate of 20 fF a side
* (benches/unit/clkbuf.sp).
* The samplers' outputs: each into 27 fF a side, the 20 fF wire estimate (circuits/sampler.sp, "Loads")
* plus a demux12 data input (6.7 fF a side, same header), as capacitance: the demultiplexers and what
* follows them are not in this deck (they reach the bus only through the sampler's master and slave).
*
* Supplies: ideal sources behind 0.2 ohm on nodes vccl and vddl (a top-level node named vdd would clash
* with the header's .param vdd: docs/failures/lane-vdd-node-name.md); iref from the PMOS source of
* benches/models/iref.sp on vccl. The circuit
* starts at its powered operating point (this deck's operating point converges; the whole lane's does not).

*** supplies and bias ***
Vvcc vcc_s 0 {vcc}
Rvcc vcc_s vccl 0.2
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vddl 0.2
Xiref iref vccl vss iref_src
Xbias iref vb vtt vccl vddl vss bias
Vss vss 0 0

*** far end (bench model); the including deck drives din, and its frontend_setup.inc holds Xch (the
*** channel from txp txn to padp padn) and the lines pk1 pk2 pk3 ***
Xtx din txp txn 0 tx

*** DUT: rx_term, ctle, cml_buf (circuits/slice.sp, "bias and receive front end") ***
Xterm padp padn vtt vccl vss rx_term
Xctle padp padn ctp ctn pk1 pk2 pk3 vb vccl vddl vss ctle
Xbuf ctp ctn dbp dbn vb vccl vss cml_buf
* bus wire (estimate, circuits/cml_buf.sp)
Cbus_p dbp vss 80f
Cbus_n dbn vss 80f

*** load: the eight samplers and their clocks ***
Xph ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vccl vss phases
Xcb0 ph0p ph0n ck0p ck0n vb vccl vss clkbuf
Xcb1 ph1p ph1n ck1p ck1n vb vccl vss clkbuf
Xcb2 ph2p ph2n ck2p ck2n vb vccl vss clkbuf
Xcb3 ph3p ph3n ck3p ck3n vb vccl vss clkbuf
Cdiv2_p ck0p vss 20f
Cdiv2_n ck0n vss 20f
XsD0 dbp dbn ck0p ck0n sd0p sd0n vb vccl vss sampler
XsD1 dbp dbn ck2p ck2n sd1p sd1n vb vccl vss sampler
XsD2 dbp dbn ck0n ck0p sd2p sd2n vb vccl vss sampler
XsD3 dbp dbn ck2n ck2p sd3p sd3n vb vccl vss sampler
XsE0 dbp dbn ck1p ck1n se0p se0n vb vccl vss sampler
XsE1 dbp dbn ck3p ck3n se1p se1n vb vccl vss sampler
XsE2 dbp dbn ck1n ck1p se2p se2n vb vccl vss sampler
XsE3 dbp dbn ck3n ck3p se3p se3n vb vccl vss sampler
CqD0p sd0p vss 27f
CqD0n sd0n vss 27f
CqD1p sd1p vss 27f
CqD1n sd1n vss 27f
CqD2p sd2p vss 27f
CqD2n sd2n vss 27f
CqD3p sd3p vss 27f
CqD3n sd3n vss 27f
CqE0p se0p vss 27f
CqE0n se0n vss 27f
CqE1p se1p vss 27f
CqE1n se1n vss 27f
CqE2p se2p vss 27f
CqE2n se2n vss 27f
CqE3p se3p vss 27f
CqE3n se3n vss 27f
