# Loop delay raised Q and the band-pass peak

The first exccii, with large followers (IC 0.1) and L = 2 um mirrors, gave Q = 1.14 and a
band-pass peak of 1.17 at tt, and the LPO phase at f0 was -98 degrees. The follower drains
and the long mirror gates made the sensing lines slow, and the two-stage z- paths added
the rest.

The followers were made smaller (IC about 0.15), the mirror mains shorter and the cascodes wide
at L = 1 um, which also removed a 3 % copy-gain error that narrow short cascodes had. The
mirrors later went back to L = 1 um for matching (see the mismatch note). The Q that the delay
adds is trimmed out through the x1 to x2 ratio (13 to 16 units), the band-pass peak that it
adds by the 0.9 ratio of the BPO copy, and the LPO lag that is left (5.9 degrees at tt) by
the trim.

The Q and LPO figures are from an early form of the exccii block bench that was not kept: the core alone on the first-cut schematic (rhigh-fed cascode bias, VMID at VDD/2), with ideal ISET, Y and filter capacitors. The committed block bench, `benches/exccii.sp`, measures Rx and the copy gains instead. The peak gain is from `signoff sim` of the psr bench at tt on the first-cut schematic.
