# Power-up transient stalled at node iref

The func bench once stopped at tt with "timestep too small" at node iref, 5.4 us into a 10 us
supply ramp, and a power-up at tt, code 14 stopped the same way at about 8 us with a 20 us ramp.
On the repaired core the start-up bench at tt, code 14 stopped at 10.7 us. Just before the stop
the BPO input node falls by 1 V in 50 ns while the tdac pedestal sink turns on.

Nothing at IREF depends on the supply: it holds the bench's PTAT current source, 50 MOhm, 1 pF and
the reference diode. The stall is numerical. With the B-source of the bench replaced by a plain
1 uA source the ramp ran through, while a VCCS fed from a B-source voltage, and a reference that
ramps with the supply, both stalled at the same node. With the step held to 5 ns every corner ran
through, so the start-up bench uses a 5 ns maximum step, and the func bench keeps its 20 us ramp,
which passes at every corner. The code pins ramp with the supply, as a driver on the same rail
would, because pins held at 3.3 V during the ramp also stalled ss_cold and ff_hot.

Seen in `signoff sim` of func and start-up decks on the schematic.
