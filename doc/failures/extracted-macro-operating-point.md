# Operating point of the macro with the extracted core

With the extracted exccii in the macro (cfilt extracted too, tdac either way), ngspice found no
operating point at some codes and corners: at ss_cold the psr bench's code search and the trim
bench's record at code 27, at tt the trim bench's AC sweep at code 14 and 0 uA, and at ff,
-40 C, 3.6 V the margin bench at code 0 with -1 uA. In each, Newton, gmin stepping and source
stepping failed and every node went to NaN, and ngspice's fallback transient operating point then
stopped with "timestep too small". ngspice names node iref in that message, but only because it is
the first free node once every node is NaN. A fresh deck at the same code and corner often
converged, and the same sequence with either exccii or tdac as a schematic converged, so the
failure follows the matrix that the extracted coupling capacitors give the solver rather than a
state of the circuit. The schematic macro converges at every corner and code that the benches use.

Tried, each on the failing decks, without a fix that held everywhere:

1. ngspice options: rshunt of 1e12, pivrel of 1e-2 (fixed one deck, not the others), 0.1 and 0.5,
   pivtol, gmin of 1e-10 and 1e-9, abstol, vntol, KLU, reltol of 1e-3, itl1 of 500, and 50 or 100
   gmin or source steps.
2. Node sets on every internal line of exccii (n1, n4, the sensing and cross lines, vbn, vbp,
   ISET) and on the output stage inputs, IREF and vgate, from their expected levels.
3. The circuit: a z1- copy of 0.99 (a DC path at node A), the 25 all-tied dummies left out, the
   bench's reference as a plain current source, a VCCS or an ammeter-fed node, and the tdac's
   rhigh filter as a plain resistor.
4. A longer fallback transient operating point (300 us at 200 ns steps stops like the power-up;
   at 5 ns steps it converged, in 4 minutes for one operating point, too slow for the benches).

The macro rows therefore run on the schematics of exccii and tdac, with cfilt extracted, and the
extracted core stays on the pending list. What did converge on the extracted exccii and cfilt
(tdac schematic), from `signoff sim` of trim and psr: f0 after trim 995.6 to 1005.8 kHz and Q
1.008 to 1.016 at tt, 994.2 to 1004.4 kHz and Q 1.022 to 1.030 at ff_hot, psr 36.2 nA at tt and
32.2 nA at ff_hot, and with tdac extracted as well psr 34.0 nA at tt and 30.4 nA at ff_hot.

The schematic macro is not free of it either: in the 20-sample mismatch run of the trim bench at
tt, 4 of the 20 samples stopped on a fresh deck with no operating point (an AC sweep at codes 12
and 15 and a record at code 0). The trim bench now reruns such a deck once with the fallback
transient operating point at 5 ns steps, and says so in its log.
