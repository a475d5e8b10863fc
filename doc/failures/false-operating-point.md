# False low operating point

At ff, -40 C, 3.6 V with -1 uA of input DC, the operating point at code 16 landed with VMID near
0.9 V (it should be 1.8 V) and nodes A and B below it, and at code 6 the thd bench did not
converge. The same happened on the repaired core at ss_cold, code 0, +1 uA (VMID 0.47 V, N4 at
0 V). In both logs ngspice's gmin and source stepping failed and the fallback transient operating
point "finished successfully". That fallback ramps the sources over a few microseconds and stops,
while the 60 pF vmid filter behind 330 kOhm needs about 100 us to settle, so what it returned is a
snapshot of an unfinished power-up. Node A has no DC path of its own (x1 and z1- cancel there),
which is why Newton's method needs the fallback at all.

The state is not one that the circuit can stay in. A power-up from a 20 us supply ramp into the
same crossing (ff, -40 C, 3.6 V, code 16, -1 uA) reached VMID = 1.79 V at 100 us and 1.80 V at
300 us on the first-cut schematic. The start-up bench now shows the ramp with +1 and -1 uA at every
corner and at that crossing, as rows, and the macro benches start their operating point from
node sets at 0.45 VDD on VMID, node A and IIN (benches/macro.sp), which removed the fallback at
ss_cold. The fallback itself now runs for 300 us (`optran` in `signoff/inspilo.toml` and in
`scripts/macro_ac.py`), so where it is still needed it either settles or fails loudly.

Figures from `signoff sim` of a scratch power-up deck (first cut) and of the margin and start-up
benches (repaired core), all on the schematic.
