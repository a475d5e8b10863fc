# The 27 C code leaves the window in the field

A part is trimmed once, on the tester, at 27 C and 3.3 V. The trim bench now does the same at
each corner's process and passives and judges that code at the corner's own temperature and
supply, and over -40, 27 and 85 C and 3.0, 3.3 and 3.6 V at -1, 0 and +1 uA of input DC (the
f0_field and q_field rows). On the design that signed off at each corner's own temperature, the
trimmed code misses f0_trimmed at ss_cold and f0_field at ss and ff.

| corner | code | residual (%) | f0 at -40 C, 3.0 V (kHz) | f0 over the field (kHz) |
|---|---|---|---|---|
| ss | 20 | +0.12 | 946.9 to 959.6 | 946.9 to 1023.3 |
| ff | 6 | -0.74 | 951.3 to 965.0 | 951.3 to 1016.4 |

Two terms add up. Rx1 at the same PTAT ISET rises 2.8 to 3.4 % from 27 C to -40 C, because the
followers sit at IC 0.3 to 0.45, where gms UT / I falls with temperature. f0 also moves 1.2 to
1.6 % either way between 3.0 and 3.6 V, because the NMOS and PMOS followers' VDS follows the
supply while their diodes' does not. The reference shunt of 50 MOhm to VSS took 1.6 to 2.2 % of
IREF with a temperature law of its own and is now the 1 GOhm interface of `benches/iref.sp`.

The fix is a share of ISET made from the IREF diode's VGS, which has no PTAT law, and cascodes on
the NMOS follower drains. Until both are in, f0_trimmed and f0_field stand in
`signoff/pending`.

The figures are from `signoff sim signoff/inspilo.toml trim --corner ss_cold --samples 0` and
`--corner ff_hot` on the extracted exccii, tdac and cfilt with schematic vmid and iout, after
the IREF interface change.
