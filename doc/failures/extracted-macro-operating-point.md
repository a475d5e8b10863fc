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
0 uA: 5 s, with no gmin stepping). Node sets taken at another code at first did not help (code 16
to code 14 at 0 uA still failed). The cause is the DAC's bit slices: each bit's inverter pair,
its switch node and its unit drain sit at levels set by the code, near a rail or a switch
threshold, and node sets pinned at another code's levels stop Newton. Left out of the node sets,
a seed serves every code: on the 20 tt mismatch samples of the extracted core, an operating
point at codes 0, 15 and 31 from a code-16 seed without the bit slices converged in 3 to 15 s in
every sample, where the full node sets had failed in 5 samples (3, 5, 9, 18 and 19, scratch
`op` decks on the netlists of a `signoff sim` run).

So `inspilo/nodesets.py` writes node sets for every node inside the macro but the bit slices
(tested in `tests/test_nodesets.py`), and the command benches seed their decks:

- the trim bench takes one operating point at code 16 and 1 uA of input DC, where it converges
  from zero in 22 of the 23 sign-off trims (tt sample 9 took the slow fallback; at 0.5 and 0.7 uA
  it failed in sample 13), seeds every record from it, and then takes an
  operating point of the trimmed code at the trim's DC, from the first, to seed the judging
  sweeps at -1, 0 and +1 uA;
- the model bench seeds the transistor sweep at 0 uA from an operating point at 0.5 uA of the
  same code;
- `make drift` seeds its sweeps from one operating point in each run folder.

The seeds are written by `inspilo/model_runs.py`. The deck benches run at 0.5 uA or at -1 and
+1 uA of input DC, where the operating point converges from zero. A command-bench deck that still
finds none is rerun once with the fallback transient operating point at 5 ns steps
(`model_runs.simulate`), and says so in its log.

## The mismatch trims before the fix

In the first clean-clone sign-off with exccii and tdac extracted, 5 of the 20 mismatch trims at
tt did not finish within the trim bench's 20 minutes. In those samples the records at codes 0, 15
and 31 found no operating point from the full mid-code seed and each reran at 5 ns steps. The 15
that finished gave Q 0.979 to 1.059. The macro configuration judged exccii and tdac as schematics
until the seeds left the bit slices out.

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
