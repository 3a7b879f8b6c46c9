* tx: the far end of the link (bench model, the outside world): a 50 ohm a side differential driver with
*   200 fF pads, AC coupled to the channel. Ideal sources stand in for the far end's driver.
* Ports: din (ideal bench node: +1 V = logic 1, -1 V = logic 0, linear 50 ps 0-100% ramps = 30 ps 20-80%,
*   made by the lane's driver PWL), padp padn (to the channel), vss.
*
* Topology, each side: EMF (E source) vcm_tx +- 0.4 V * din -> 50 ohm series (the driver's back
*   termination) -> pad node with 200 fF to vss (pad, ESD and driver output capacitance) -> 100 nF AC
*   coupling capacitor (ideal, as on a board) -> padp / padn.
* Levels and why:
*   - EMF swing 0.8 V a side, 1.6 Vppd: into a matched load (50 ohm a side, 100 ohm differential) the
*     50 ohm source halves it, so the pads swing 800 mVppd (+-400 mV), the specification's far end.
*   - vcm_tx 2.1 V is the far end's own common mode: a CML driver on a 2.5 V supply, its outputs at 2.5 V
*     and 1.7 V unloaded. The AC coupling capacitors block it, so the receiver's termination (vtt through
*     the channel's Rdc) sets the line's common mode, as docs/interfaces.md asks (pads at vtt). It is also
*     close to vtt (1.875 to 2.125 V over the corners) on purpose: with 1.2 V held across the 100 nF
*     capacitors (vcm_tx 0.8 V) ngspice's transient through the channel took 7x the iterations (401k
*     against 56k for 27 ns of PRBS7 at 1 ps steps); with 0.3 V or less it runs at the normal rate.
*   - 100 nF with 50 + 50 ohm: 10 us, far longer than any run (a PRBS7 period is 12.7 ns), so no droop.
*   - The pad's 200 fF on 25 ohm (50 ohm source || 50 ohm line) is a 5 ps pole: the driver's 30 ps
*     20-80% edges reach the pads at 30.3 ps (benches/unit/tx.sp, tt).
* Operating point: din must be 0 V at the DC operating point (the driver's PWL starts at 0 V and then
*   goes to its first bit). A long balanced data stream leaves each coupling capacitor charged to the
*   common-mode difference alone; a din held at +-1 V through the operating point would charge them to
*   the data's level too, and the pads would then carry a 0.4 V differential offset for tens of us.
.subckt tx din padp padn vss params: vcm_tx=2.1 tup=0
* tup > 0: the far end powers up with the receiver, its common mode ramping from 0 V over tup (the lane
* bench starts from all supplies at 0 V, so the coupling capacitors start empty and stay near empty).
Vcm_tx cm vss PWL(0 {tup > 0 ? 0 : vcm_tx} {max(tup, 1p)} {vcm_tx})
Eemf_p emf_p cm din vss 0.4
Eemf_n emf_n cm din vss -0.4
Rsrc_p emf_p pad_p 50
Rsrc_n emf_n pad_n 50
Cpad_p pad_p vss 200f
Cpad_n pad_n vss 200f
Cac_p pad_p padp 100n
Cac_n pad_n padn 100n
.ends tx
