# Power-up transient stalled at node iref

The func bench once stopped at tt with "timestep too small" at node iref, 5.4 us into a 10 us
supply ramp, and a power-up at tt, code 14 stopped the same way at about 8 us with a 20 us ramp.
On the repaired core the start-up bench at tt, code 14 stopped at 10.7 us. Just before the stop
the BPO input node falls by 1 V in 50 ns while the tdac pedestal sink turns on.

Nothing at IREF depends on the supply: it holds the bench's PTAT current source, 50 MOhm, 1 pF and
the reference diode, and ngspice names the first free node once the solution has gone bad. The
stall is numerical. With the bench's behavioural reference replaced by a plain 1 uA source the ramp
at tt, code 14 ran through once, while a VCCS fed from a behavioural voltage, a reference that
ramps with the supply, and the present VCCS fed from a resistor's linear temperature coefficient
all stalled near the same time. With the step held to 5 ns every corner ran through, so the
start-up bench uses a 5 ns maximum step, and the func bench keeps its 20 us ramp at mid code,
which passes at every corner. The code pins ramp with the supply, as a driver on the same rail
would, because pins held at 3.3 V during the ramp also stalled ss_cold and ff_hot.

Seen in `signoff sim` of func and start-up decks on the schematic.
