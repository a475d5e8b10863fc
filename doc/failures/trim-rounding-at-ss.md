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
