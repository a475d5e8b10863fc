# Dynamic range stretch row out of reach from the output stage and the mid-rail

The dynamic_range stretch row asks for at least 45 dB of 2 uA peak (1.414 uA rms) over the
input-referred noise from 10 kHz to 3 MHz, so the noise bench must read at most 7.95 nA. The
design reads 8.18 nA (44.75 dB) at tt and 8.52 nA (44.40 dB) at ff_hot, and 7.47 nA (45.54 dB)
at ss_cold. The row gates nothing. The design is left as it was before the attempts below.

## Noise terms

The shares come from a copy of the noise bench that runs `noise` with one point per summary at
the trimmed code and prints every `onoise_total_*` vector of the integrated plot. Note that
ngspice's per-device totals of the PSP devices (the vector named after the device alone) do not
match the sum of their own sources, so they are not used. The squares of the per-source vectors
add up to `onoise_total` squared exactly, and each share below is a sum of squared sources.

| term | tt | ff_hot |
|---|---|---|
| exccii input branch (M1, M4 and their ISET/2 source and sink with its mirror) | 44.2 % | 45.4 % |
| exccii sensing lines and z copies | 40.6 % | 38.8 % |
| exccii followers M2, M3, M5 and M6 | 9.2 % | 9.0 % |
| iout of BPO, all in MP1 and MP2 (a third of it flicker) | 3.7 % | 4.2 % |
| tdac BPO pedestal sink (IB2) | 1.6 % | 1.9 % |
| tdac reference, gate filter and ISET units | 0.4 % | 0.5 % |
| exccii bias | 0.2 % | 0.2 % |
| vmid | 0.04 % | 0.1 % |
| photodiode 10 MOhm, loads, cfilt and the LPO stage | under 0.01 % | under 0.01 % |

The noise is spread over the band, with about 45 % of the power above 1.4 MHz. The input-branch
terms reach the output because their current noise moves the follower gates by i/gm, and both
filter capacitors then draw sCv through the x terminals. The VMID impedance adds to that drive,
but at 1 MHz it is well below 1/gm of M1 and M4.

Two bounds follow. Taking the BPO output stage's term out of the total gives 44.92 dB (tt) and
44.59 dB (ff_hot). An ideal 10 nF added on VMID in the analysis deck gives 44.83 dB and 44.48 dB,
partly because the trim then picks codes 13 and 5 instead of 14 and 6. With the output stage's
term taken out of that run as well, the figures would be 44.99 dB and 44.68 dB. The row therefore
can't be met from iout and vmid alone. The remaining terms sit in the exccii input branch and
sensing lines, which no attempt here changed.

## Attempts

Each attempt was run with `signoff sim signoff/inspilo.toml noise thd psr idd func margin
--corner tt,ss_cold,ff_hot`, as was the unchanged design. The trim bench ran at tt on the
unchanged design and on attempt 1.

| run | change | dr_db tt | dr_db ff_hot | dr_db ss_cold |
|---|---|---|---|---|
| baseline | none | 44.75 | 44.40 | 45.54 |
| 1 | iout MP1 and MP2 from 1.3/1.0 um to 2.6/2.0 um, same W/L and four times the area | 44.80 | 44.45 | 45.57 |
| 2 | vmid with 16 capacitor units (121 pF) and 33 kOhm segments (163 kOhm, 5 uA), same corner and start-up time constant | 44.84 | 44.41 | 45.61 |
| 3 | attempts 1 and 2 together | 44.89 | 44.46 | 45.65 |

Attempt 1 quarters the flicker noise of the output mirror, which took its term from 1.58 to
1.35 nA at tt. Its larger gates load the DP node, so the LPO lag at tt rose from 6.13 to 6.58
degrees and the trim residual from -0.13 % to -0.53 % (same code 13, f0 after trim unchanged at
986.5 to 996.8 kHz). The longer devices raise the VSG of
MP1, which lifts the worst margin case (BPO MP3 at ff_hot, 85 C, 3.6 V) from 0.059 V to 0.079 V
but lowers LPO MP1 at ss, 85 C, 3.0 V from 0.081 V to 0.065 V. One of the 20 mismatch trims
(sample 14) did not finish within 20 minutes, and it was not run again. THD, PSR, supply current
and pilot gain moved by less than 1 % of their limits.

Attempt 2 halves the VMID impedance at every frequency. At ff_hot it gave 0.007 dB on the same
code (6). The 0.09 dB at tt comes from the trimmed code, because the larger capacitor moves f0
enough for the search to pick code 13 instead of 14. The supply current rose by 2.0 uA at tt
(70.6 uA) and 4.5 uA at ff_hot, PSR improved from 27.2 to 26.9 nA, margin was unchanged, and the
eight extra capacitor units take about 40000 um2.

Attempt 3 gives the best figures, 44.89 dB at tt and 44.46 dB at ff_hot, with the costs of both.
Since none reaches 45 dB and each costs trim lag, a margin case, supply current or area for at
most 0.06 dB at ff_hot, none was kept.

All figures are from the schematic of exccii, tdac, vmid and iout, with cfilt extracted.

With exccii and tdac extracted as well, as the macro now runs, the noise bench reads 8.09 nA
(44.85 dB) at tt, 8.43 nA (44.49 dB) at ff_hot and 7.40 nA (45.63 dB) at ss_cold, from
`signoff sim signoff/inspilo.toml noise` at the three corners. The row stays missed, with 44.49 dB
at ff_hot as its best figure.
