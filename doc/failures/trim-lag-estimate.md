# Trim lag taken from the block bench

The first trim aimed at -93.3 degrees, the LPO lag measured on the exccii alone with ideal
output loads. On the macro at tt the lag is 5.0 degrees (the output stage and the wire loads add
the rest), so the trim picked one code high. The trim now takes the lag read from the trim
bench at tt (5.9 degrees in the current design), and adds the tester load's own 0.72 degrees.
The constant must follow every change of the exccii or the output stage.

The lag figures come from signoff sim trim at tt on the schematic.
