# bias: the start-up takes about 3 ns longer with iref from a real source

Symptom (bash benches/lane/bias_startup.sh, the lane's 1 ns power-up, the bias block alone with 50 mA of
tails on vb, schematic): with iref from the PMOS source of benches/models/iref.sp, vb stays within 1 % of its
final value only after 5.5 to 6.4 ns over the corners (0.1 %: 6.2 to 7.6 ns), against 2.6 to 3.3 ns (3.0 to
4.3 ns) with the ideal 100 uA source before. The lane compares from 8 ns.

Cause: vb follows the iref pin a Vbe down, and the pin has to rise from 0 to about 1.8 V charged by iref
alone: 100 uA into about 220 fF (Ccomp through Rz, the source's drain and 100 fF of route), 0.45 V/ns,
about 4 ns. The ideal source had none of that capacitance and delivered its full current from the start of
the ramp; the PMOS source's current arrives in the last part of its 1 ns switch-on.

Status: open. Not tried: a start-up device that pulls the pin up (an npn follower from a two-Vbe reference
onto the pin), which could save about two thirds of the charge; it must stop below the level at which the
tails conduct without iref, or the slice would draw current when the chip's bias block is off (the
slow-ramp deck, benches/unit/bias_slowramp.sp, shows vb at 0.1 to 0.3 mV until iref arrives, and that
should stay so). The lane's own start-up window was not rerun with the real source here.
