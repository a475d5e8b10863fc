# vmid supply rejection

## Cause

vmid was a divider of 20 rhigh segments (9 / 20 of VDD, 327 kOhm Thevenin at tt) with all eight
71 um cap_cmim units on VMID. A tone on vmid's own supply reaches Y at 0.45 of its size, and a
single pole (8.0 kHz at tt, 13.6 kHz at ff_hot) rolls it off at only 20 dB per decade. Near f0 the
capacitors on nodes A and B turn the Y ripple into a current that the band-pass passes at full
gain. With the tone on vmid alone, the input-referred peak was 9.4 nA at tt and 14.3 nA at
ff_hot (near 870 kHz), against 8 nA.

A larger capacitor alone can't fix it, because VMID must reach 0.44 VDD within 130 us of the
supply ramp at ss_cold and already reached only 0.446. A higher divider resistance is ruled out
too, because the Y input's DC imbalance would then shift VMID past the margin.

## Fix

The 11 segments above VMID are split at a new node, TAP. The upper 3 segments and the capacitors
on TAP form the first section, and the next 8 segments with the capacitors on VMID the second.
The divider current, the ratio and the Thevenin resistance at VMID stay as they were, and a
tone on VDD now falls at 40 dB per decade.

## How it was measured

The psr figures come from a scratch copy of the psr bench whose top level feeds vmid from the
toned supply and every other block from a quiet DC supply at the same level. It was run by
`signoff sim` from a scratch configuration that lists the committed cells (exccii, tdac and cfilt
extracted, capacitance only, vmid and iout schematic) and prints the input-referred ripple at
fixed frequencies too. Neither file is part of the project. The vmid figures come from
`benches/vmid.sp` in the same way.

## Attempts

| Attempt | Sections (segments, units) | psr, vmid alone, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0, single section | 11 above, 8 units on VMID | 9.35 nA | not run | 14.34 nA |
| 1 | 5 / 6 above, 3 units on TAP, 5 on VMID | 3.33 nA | not run | 7.36 nA |
| 2, kept | 3 / 8 above, 8 units on TAP, 5 on VMID | see below | 0.74 nA | 4.07 nA |

Attempt 1 kept the eight units and took 6 nA off near f0, but the worst point moved to 100 kHz,
the low end of the sweep. There VMID's ripple reaches BPO at about 15 nA per mV (200 uV gave
3.3 nA at tt, 493 uV gave 7.4 nA at ff_hot), more than the capacitive path near f0 accounts
for, so the poles had to come down at 100 kHz as well. ff_hot met 8 nA by 0.6 nA only.

Attempt 2 uses five more units (the floorplan keeps room for seven) and sections of about equal
time constant, which give the most rejection at 100 kHz for a given start-up time. Its poles
are at about 10 and 23 kHz at tt and 17 and 40 kHz at ff_hot, from a hand calculation.

## vmid block bench

`benches/vmid.sp`, schematic, before and after.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VMID / VDD | 0.450, 0.450 | 0.450, 0.450 | 0.450, 0.450 |
| Thevenin resistance (kOhm) | 326.4, 326.4 | 474.5, 474.5 | 214.1, 214.1 |
| -3 dB corner (kHz) | 8.04, 8.78 | 5.03, 5.49 | 13.6, 14.9 |
| ripple at 100 kHz (dB) | -28.9, -39.8 | -32.9, -47.8 | -24.3, -31.1 |
| ripple at 1 MHz (dB) | -48.8, -79.5 | -52.9, -87.7 | -44.3, -70.4 |
