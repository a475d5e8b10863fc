# Input branch source and sink out of balance

The first bias chain made the N4 sink from plain diodes while the N1 source was cascoded. M4
carried 8 % less than M1 at tt and 12 % less at ss_cold, and the difference (about 130 nA)
would flow into Y, moving VMID by about 45 mV through 330 kOhm.

Every reference line is now a low-voltage cascode diode, like its copies, and the cascode gates
come from weak diodes fed through rhigh, so the bias needs no start-up circuit. M1 and M4 now
match within 0.1 %.

All figures are from an early form of the exccii block bench that was not kept: the core alone on the first-cut schematic (rhigh-fed cascode bias, VMID at VDD/2), with ideal ISET, Y and filter capacitors. The committed block bench, `benches/exccii.sp`, measures Rx and the copy gains instead, and does not repeat these figures.
