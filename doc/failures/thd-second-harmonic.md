# Low-pass THD set by the second harmonic

THD at ss_cold with 1 uA of input DC was 1.04 %, almost all second harmonic. Raising Iq by 8/7
(M1 from 8 to 7 units, C in proportion) only brought it to 0.95 %. The cause was the slope of
the two followers: the NMOS followers ran at k = 0.71 (ss_cold) to 0.76 (tt) and the PMOS
followers at 0.86 to 0.90, so the x law was lopsided.

The PMOS follower units were narrowed from 7.5 um to 3 um, which brings k_p down to the NMOS
side. THD at ss_cold fell to 0.62 %, and the smaller wells also take capacitance off nodes A
and B.

All figures are from the schematic: signoff sim thd at ss_cold, and single-device runs of M2 and M5 for k.
