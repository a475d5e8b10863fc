# Operating point of the macro with the extracted core

With the extracted exccii and tdac in the macro, ngspice found no operating point at some codes
and corners. Newton, gmin stepping and source stepping failed, every node went to NaN, and
ngspice's fallback transient operating point then stopped with "timestep too small". It names
node iref in that message only because iref is the first free node once every node is NaN.

## Where it fails

An operating-point deck (`op` at codes 0, 8, 16, 24 and 31, with -1, 0 and +1 uA of input DC, on
the extracted exccii, tdac and cfilt) failed at 0 uA at tt and ss_cold and converged at every
point with -1 or +1 uA and at ff_hot. A sweep of the input DC at tt, code 16, showed the failures
between 0 and 0.4 uA, while -0.1, 0.5 and 1 uA converged. A `dc` sweep of the input from -1 to
+1 uA in 20 nA steps ran through that range in 22 s with smooth node voltages, so the operating
point exists and is unique there. Only the start from zero fails.

A power-up with a 20 us supply ramp stalled at 12 to 16 us with a 200 ns step limit, and ran to
the end with a 5 ns limit. Replacing vmid by an ideal divider and both output stages by fixed
sources together removed the stall, while either alone did not. Replacing every rhigh resistor by
a plain resistor did not, so the r3_cmc resistor model is not the cause.

## Fix

A fresh operating point converges within a few iterations when ngspice starts from node sets
taken from a converged operating point of the same code at another input DC (code 16, 0.7 uA to
0 uA: 5 s, with no gmin stepping). Node sets taken at another code did not help (code 16 to
code 14 at 0 uA still failed), because the bias lines move with ISET. So the command benches seed
their decks: the trim bench takes an operating point at mid code and 0.7 uA before its records,
and another at the trimmed code before the judging sweeps at -1, 0 and +1 uA. The model bench
seeds the transistor sweep at 0 uA from an operating point at 0.5 uA of the same code, and
`make drift` seeds every sweep from its own code. The seeds are written by
`inspilo/nodesets.py`. The deck benches run at 0.5 uA or at -1 and +1 uA of input DC, where the
operating point converges from zero. A deck that still finds none in the trim bench is rerun once
with the fallback transient operating point at 5 ns steps, and says so in its log.

## What is still open

In the clean-clone sign-off with exccii and tdac extracted, 5 of the 20 mismatch trims at tt did
not finish within the trim bench's 20 minutes. In those samples the records at codes 0, 15 and
31 found no operating point from the mid-code seed and each reran at 5 ns steps. The 15 that
finished gave Q 0.979 to 1.059. The macro configuration therefore judges exccii and tdac as
schematics until each code's record is seeded from a converged neighbour, and the extracted
figures come from `signoff sim` runs with the two layout keys added.

## Attempts that did not fix it

1. ngspice options: rshunt of 1e12, pivrel of 1e-2, 0.1 and 0.5, pivtol, gmin of 1e-10 and
   1e-9, abstol, vntol, KLU, reltol of 1e-3, itl1 of 500, 50 or 100 gmin or source steps.
2. Node sets on every internal line of exccii (n1, n4, the sensing and cross lines, vbn, vbp,
   ISET) and on the output stage inputs, IREF and vgate, from their expected levels.
3. The circuit: a z1- copy of 0.99 (a DC path at node A), the all-tied dummies left out, the
   bench's reference as a plain current source, a VCCS or an ammeter-fed node, and the tdac's
   rhigh filter as a plain resistor.
4. The fallback transient operating point: 300 us at 200 ns steps stops like the power-up, at
   5 ns steps it converged in about 4 minutes for one operating point. With gmin stepping alone
   before it (`optran 0 1 0 200n 300u 0`), gmin stepping failed at all 10 points with 0 uA at tt
   and ss_cold, and the transient then settled 5 of them and stopped on the other 5. A supply ramp in `optran` (its last argument) did not
   help either.
5. An operating point at 1 uA followed by `alter` to 0 uA: the second `op` starts from zero again
   and fails the same way.

The first three are from the runs on the first extracted core. The others, and the sweeps above,
are from `op` decks in scratch configurations that add the extracted exccii and tdac to
`signoff/inspilo.toml`, and from hand-run decks built from the same netlists.
