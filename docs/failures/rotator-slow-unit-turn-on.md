# Rotator: a code step settled 400 to 900 ps late

**Seen:** the rotator table in one transient (benches/rotator/table.sp, commit 5bed3c6, schematic). About
70 % of a code's phase step showed within 170 ps of the thermometer line's move; the rest showed 400 to
500 ps after it at tt and 800 to 900 ps at slow, then settled with the interpolator's ~60 ps time constant.
Each code had to be held 1606.25 ps for a settled table, and a table run took 1,160 to 1,650 CPU s.

**Cause:** a unit tail is switched at its base by a CMOS NOR gate supplied from vb. The unit that leaves a
pair is pulled down at once by the gate's NMOS; the unit that joins the other pair is pulled up from vb
(0.94 to 1.08 V) through the gate's two series 0.5/0.13 um PMOS, whose gate-source voltage is only vb and
whose bulks sit at vdd. Their on-resistance with the unit's base and junction capacitance made the last part
of every step slow, and slowest at slow (higher threshold, lower vb).

**Fix:** the two PMOS of every NOR gate at 2/0.13 um (circuits/rotator.sp), four times the pull-up current
for about 10 fF more load on each code line's inverter. The table now holds a code 806.25 ps and measures
its last rising and falling crossing: at tt it agreed with a 1006.25 ps hold to 0.12 ps at every code
(653 CPU s against 704, on a loaded machine), where a 606.25 ps hold left the first unit into an idle pair
(codes 1 and 33, falling crossing) unsettled. The logic holds a code at least 8 ns, so the loop never saw the slow part; the table and any
code step under jitter did.
