# drawn rotator: the decoupling MIMs failed LVS until the schematic had them

Symptom (`signoff run signoff/rotator.toml --only drc,lvs,pex` on the first cut of the reworked
layout/rotator.py, the working tree after commit e042d7b): drc passed, lvs failed with "cap_cmim: 5 in
the layout, 3 in the schematic (parallel ones as one); in the layout, port vb also has 1 cap_cmim top
plate; in the layout, port vdd also has 1 cap_cmim top plate; in the layout, port vss also has 2 cap_cmim
bottom plate". The 36 dummy units drawn in the same cut (npn13G2 and rppd with every terminal on vss)
raised nothing: signoff's LVS drops a device whose first three terminals are on one net.

Cause: the local decoupling (cmim 30 x 12 um from vdd to vss, 8 x 8 um from vb to vss) was drawn in the
layout alone. A MIM between two different nets is no shorted dummy, so LVS counts it as a device the
schematic does not have.

Fix: circuits/rotator.sp gained a commented layout section at the end of the subcircuit rotator with
XCd_vdd (vdd vss, w=30u l=12u) and XCd_vb (vb vss, w=8u l=8u); lvs then matched 450 devices and 30 ports.
The schematic simulations now carry the two capacitors as well.

The four rotators of a lane put 4 x 96 fF of Cd_vb on the bias block's vb line beside its own Cvb of
1.84 pF (circuits/bias.sp: the loop's second pole is set by Qbh driving the decoupled line, and Cvb was
halved for phase margin). benches/unit/bias_loop.sp now carries one Cd_vb at each of the line's four
section ends; `bash benches/unit/bias_loop.sh CORNER` (schematic, the working tree after commit e042d7b)
gave a phase margin of 64.3 / 67.9 / 66.3 / 65.5 deg at tt / slow / slow_cold / fast, against 65.3 / 68.9 /
67.3 / 66.4 deg without them, and the crossover 3 % lower (circuits/bias.sp's header).
