# Loop delay raised Q and the band-pass peak

The first exccii, with large followers (IC 0.1) and L = 2 um mirrors, gave Q = 1.14 and a
band-pass peak of 1.17 at tt, and the LPO phase at f0 was -98 degrees. The follower drains
and the long mirror gates made the sensing lines slow, and the two-stage z- paths added
the rest.

The followers were made smaller (IC about 0.15), the mirror mains shorter (L = 0.5 um) and the
cascodes wide at L = 1 um, which also removed a 3 % copy-gain error that narrow short cascodes
had. The remaining delay is trimmed out through the x1 to x2 ratio (13 to 16 units), which
puts Q at 0.98 to 0.99 in the block bench, and the band-pass peak is 1.075 (+0.63 dB) at tt in
the macro. The LPO path lag that is left (5.0 degrees at tt) is removed by the trim.
