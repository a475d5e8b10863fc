# Q and f0 spread in the mismatch run

The first whole run trimmed 20 mismatch samples at tt. Q after trim spread from 0.85 to 1.20,
the chosen code from 8 to 25, and three samples found no bracketing code (one had f0 at code
31 below 1 MHz). The mirrors used L = 0.5 um for speed. At fixed current the current matching
of a mirror in strong inversion improves only with L, and the copy gains enter the damping
through 1 - b1- b1+.

The sensing lines and copies now use L = 1 um and the bias and input-branch mirrors L = 2 um.
In the exccii bench over the same 20 seeds, the f0 spread fell from 7.0 % to 2.6 % and the Q
spread from 0.060 to 0.033 (one sigma). The longer mirrors add loop delay and raise the
band-pass peak by about 10 %, which the 0.9 copy ratio of the BPO output (z2+) takes out.

The 0.85 to 1.20 spread is from the first signoff run (trim bench, 20 samples at tt, schematic). The one-sigma figures are from an early form of the exccii block bench that was not kept: the core alone on the first-cut schematic (rhigh-fed cascode bias, VMID at VDD/2), with ideal ISET, Y and filter capacitors. The committed block bench, `benches/exccii.sp`, measures Rx and the copy gains instead, with the kit's mismatch models and seeds 1 to 20.
