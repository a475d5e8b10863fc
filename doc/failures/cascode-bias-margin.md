# Cascodes out of saturation at the corners

The first cut took its cascode gates from weak diodes fed 0.8 uA through rhigh, so vbn and vbp
followed the supply and the resistor corner but not ISET. The margin bench (least vds - vdsat over
exccii and both iout stages, codes 0 and 31, -1 and +1 uA of input DC) read 0.018 V at tt,
-0.009 V at ss_cold (the input-branch sinks MNI and MNB1 and the nmos line mains) and -0.090 V
at ff_hot (the pmos line cascodes MP1C and MQ1C).

The cascode bias is now fed ISET/8 by MPBN and made by a replica of each line's cascode at the
line's current density, stacked on a long triode device (MBNM and MBPM, L = 10 um). The triode
device sets the main devices' VDS near vdsat + 0.1 V at every ISET. L = 4 um left the mains at
their vdsat (margin -0.12 V at tt), and L = 20 um pushed the input-branch cascode MPIC into triode
at code 31. With L = 10 um the least margin at ss, 85 C, 3.0 V was still -0.075 V (MPIC), because
the NMOS diode M1 carries body effect that the PMOS diode M4 does not, so VMID moved from 10/20 to
9/20 of VDD. The LPO output mirror then missed by 0.03 V at ss, 85 C with +1 uA; see the output
mirror note.

All figures are from `signoff sim` of the margin bench on the schematic, at the corners and at
`--at temp=85` for ss_cold. After the change the least margin is 0.059 V (ff_hot) over tt,
ss_cold, ff_hot and the crossings ss 85 C, ff 3.0 V, ff -40 C and ss 3.6 V.
