# Output mirror out of headroom at ss, 85 C

With the cascode bias fixed, the LPO output stage was the next to leave saturation: MP1 and MP2
of iout sat 0.03 V into triode at ss, 85 C, 3.0 V with +1 uA of input DC, where the LPO stage
carries its 7 uA pedestal plus the residual. Their drain-source voltage is a fixed share of
VDD - VSG(MP5) set by the RS and RB chains, so it shrinks at 3.0 V, while the BPO stage's
cascode MP3 needs the opposite at ff_hot, 3.6 V.

Five RS units of 21 became six, which fixed LPO at ss but left MP3 of the BPO stage at 0.011 V at
ff_hot. Halving the bias current (11 and 31 units) and widening MP1 and MP2 to 2 um both lost
margin elsewhere. MP3 and MP4 were then doubled to 8 um (lower vdsat) and MP1 and MP2 lengthened
to 1 um (higher VSG), which leaves 0.059 V at ff_hot and 0.081 V at ss, 85 C.

All figures are from `signoff sim` of the margin bench on the schematic, with the iout schematic
typed out by `xschem/gen/iout.py` for each variant.
