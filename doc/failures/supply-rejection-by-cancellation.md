# Supply rejection met only by a cancellation

The psr bench now reads the macro with the supply tone on every block together and then on each
block's VDD alone, with the others on a quiet supply. At tt (code 13, extracted exccii, tdac and
cfilt, schematic vmid and iout) the parts do not add up to the whole.

| tone on | input-referred (nA peak) |
|---|---|
| every block | 34.3 |
| exccii alone | 36.3 |
| tdac alone | 3.3 |
| vmid alone | 9.3 |
| both iout alone | 4.4 |
| straight sum of the blocks | 53.4 |

Inside exccii the follower drains sit on the PMOS sensing lines, which are referred to VDD. A
tone moves each line with VDD, and every femtofarad to VSS on it draws 0.63 nA at 10 MHz from the
line's diode, which the copies pass on. The lines carry about 110 fF. The ISET receiver's path
cancels part of that inside the block. A cancellation between two paths does not hold under
mismatch or a change of layout, so the design is budgeted with no credit for it: exccii 10 nA,
vmid 8 nA, iout 4 nA and tdac 3 nA, 25 nA in a straight sum. The psr_mismatch row holds the whole
macro to 50 nA on five fixed-seed mismatch samples at tt.

The figures are from `signoff sim signoff/inspilo.toml psr --corner tt --samples 0`.
