# rhigh body left floating

The kit's rhigh symbol writes its body as sub!, which xschem netlists as a net local to the
subcircuit. It floats, and a first vmid run needed gmin and source stepping, which then failed.
Every rhigh in the leaves has body=VSS.

Seen in a run of an early vmid block bench that was not kept, on the first-cut vmid schematic. The committed block bench is `benches/vmid.sp`.
