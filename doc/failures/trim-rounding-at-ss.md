# Trimmed slow part rounded below the window

A slow part trimmed once at 27 C and 3.3 V kept code 22 and read 968.2 kHz at ss_cold (-40 C,
3.0 V, -1 uA of net input DC), under the specification's 970 kHz. Code 23 gives 981.3 kHz there.

## Cause

At ss one code moves f0 by 1.36 %, so the nearest-code trim leaves a part anywhere within about
0.7 % of its aim. Code 22 lay 0.73 degrees below the target and code 23 0.83 degrees above it, so
the slow part sat near the tie between them. From 27 C, 3.3 V and 0 uA to -40 C, 3.0 V and -1 uA
the held code then falls 2.2 %, as the cold, the low supply and the negative DC each pull it down.
The 3 % window leaves no room for a slow part that the trim rounds down.

The trim bench did not show it for two reasons. Its tester LPO resistor was a kit rppd, which
follows the chip's process corner (about 1.1 kOhm at ss) and added 0.09 degrees of lag at ss,
enough to tip the trim to code 23. Its -1 uA was the photodiode source's own current, while the
10 MOhm shunt to the 2.5 V cathode adds about +0.1 uA at the pin. The bench now reads LPO through
a fixed 1 kOhm, as a tester does, sets the source so that the pin takes -1, 0 and +1 uA of net
DC, and prints the distance of both codes of the final pair from the target. It also scales the
field to a part that the trim leaves half a code low or high (f0_field_half_code_low_khz and
f0_field_half_code_high_khz).

| corner | code | kept, other code from target (degrees) | step (% of f0) | f0_field (kHz) | half a code low, high (kHz) |
|---|---|---|---|---|---|
| tt | 15 | -0.58, +1.24 (16) | 1.58 | 976.7 to 1009.6 | 973.9, 1022.8 |
| ss_cold | 22 | -0.73, +0.83 (23) | 1.36 | 968.2 to 1004.6 | 967.8, 1017.9 |
| ff_hot | 9 | +0.69, -1.48 (8) | 1.89 | 989.5 to 1028.2 | 974.3, 1031.7 |

These figures are from `signoff sim signoff/inspilo.toml trim --corner tt` (and `ss_cold`,
`ff_hot`, `--samples 0`) on the extracted exccii, tdac and cfilt with schematic vmid and iout.
The half-code columns were worked out by hand from the same run, by the rule the bench now prints.

## Attempts

1. The NMOS followers sat deeper in moderate inversion than the PMOS followers (gms UT / I 0.74
   against 0.785 at tt), so the x1 conductance rose faster as the input DC moved its current
   into the PMOS half than it fell the other way. At ss_cold Rx1's conductance moved -0.8 % and
   +2.2 % at -1 and +1 uA on the exccii schematic, and f0 rose about 0.75 % per uA. Every NMOS
   follower unit is now 3.5 um wide instead of 2.5 um, which brings M1 to M3 to gms UT / I 0.79
   and makes the conductance nearly even in the DC. The fall at ss from 27 C, 3.3 V and 0 uA to
   the worst field point went from 2.2 % to 1.7 %. The wider followers also added 0.4 degrees of
   lag from x1 to LPO at every corner, and at ff the field still reached +2.1 %, so a part left
   half a code high read 1036.7 kHz with the 5.25 degree aim (kept as part of the fix).
2. The DAC's step was made two thirds as large with the same unit and bits: the IREF diode has
   27 fingers and the base 60 units, so ISET = (60 + code) (IREF + ISHARE) / 27. A step is then
   0.96 % of f0 at ss and 1.30 % at ff, against 1.36 % and 1.89 %. Codes 2 and 29 still bracket
   1.00 MHz (974.5 kHz at ff_hot, 1032.2 kHz at ss_cold). With both changes and the aim left at
   5.25 degrees, ff_hot's field reached 1032.6 kHz, because the trim now removed 1 degree less
   lag than the core has.
3. The aim is set back to the lag that the trim bench measures into the tester's load at tt,
   6.03 degrees (5.83 at ss_cold, 6.28 at ff_hot). Worked out by hand from the second attempt's
   half-code figures, the centre of the window lies at 6.11 degrees, so the measured lag is kept.

| corner | code | kept, other code from target (degrees) | step (% of f0) | f0_field (kHz) | half a code low, high (kHz) |
|---|---|---|---|---|---|
| tt | 13 | -0.53, +0.75 (14) | 1.12 | 981.6 to 1007.2 | 980.6, 1017.5 |
| ss_cold | 23 | -0.50, +0.60 (24) | 0.96 | 975.7 to 1002.8 | 975.3, 1012.1 |
| ff_hot | 4 | -0.05, +1.44 (5) | 1.30 | 985.8 to 1020.0 | 979.8, 1027.1 |

The last table is from the same runs of the trim bench with both changes and the 6.03 degree
aim. The bench prints the two half-code figures, and the rows f0_field_half_code_low and
f0_field_half_code_high in `signoff/inspilo.toml` hold them at 970 and 1030 kHz. The supply term
(-0.8 to +0.8 % from 3.0 to 3.6 V, `doc/failures/follower-supply-term.md`) is unchanged and is
now the largest part of the field's spread.
