# Follower current set by DIBL at short L

With M1 to M3 at L = 0.5 um the follower bias was 0.78 of its design value at ss_cold and
1.03 at ff_hot, and mid-code f0 spread by -16 % and +12 % before the capacitor corners. The
hv NMOS at L = 0.5 um changes its weak-inversion current by 7 to 10 % per 100 mV of drain
voltage. M1 is a diode (VDS = VGS, about 0.9 V) while M2 and M3 see the PMOS sensing line,
VDD - VSG - VY, which moves with the supply. The same path turned supply ripple into a current
at x, about 1 % of Iq per 10 mV.

M1 to M3 now use L = 2 um (1.1 to 1.2 % per 100 mV). The f0 spread at fixed code became -5.7 %
and +3.5 % without the capacitor corners, and psr reads 30 to 33 nA at the three corners.
Drain cascodes on the followers were tried on paper and do not fit at ss_cold, 3.0 V.

The f0 figures are from single-device ngspice runs and an early form of the exccii block bench that was not kept: the core alone on the first-cut schematic (rhigh-fed cascode bias, VMID at VDD/2), with ideal ISET, Y and filter capacitors. The committed block bench, `benches/exccii.sp`, measures Rx and the copy gains instead. The psr figures are from `signoff sim` of the psr bench at the three corners on the first-cut schematic.
