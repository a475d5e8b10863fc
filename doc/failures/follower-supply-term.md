# Follower supply term and the sensing-line supply entry

## Cause

Mid-code f0 moved 1.2 to 1.6 % either way between 3.0 and 3.6 V. Y sits at 0.45 VDD, so the
x terminals move with the supply while the follower diodes M1 and M4 keep VDS = VGS. M2 and M3
saw the PMOS sensing line above them (VDD - VSG), and M5 and M6 the NMOS sensing line below them
(about 0.8 V), so from 3.0 to 3.6 V the NMOS followers' VDS rose 0.33 V and the PMOS followers'
VSD 0.27 V. At the same time the follower drains hung on the VDD-referred PMOS sensing lines,
where each femtofarad to VSS draws a supply tone current that the copies pass on.

Rx1 of the exccii schematic at code 16 (block bench conditions, Y at 0.45 VDD), 3.0 and 3.6 V:

| Attempt | ss, -40 C | tt, 27 C | ff, 85 C |
|---|---|---|---|
| none | -2.9 % | -2.4 % | -2.0 % |
| 1, M2 and M3 cascoded, gate fixed at 3.0 V | +1.6 % | +1.0 % | +0.7 % |
| 2, M1 to M3 cascoded, gate at 0.85 VDD (kept) | -1.8 % | -1.4 % | -1.1 % |
| 3, M4 to M6 cascoded too, gate at VSS | -0.75 % | -0.9 % | -0.9 % |

## Attempts

1. NMOS cascodes on the M2 and M3 drains with a fixed gate turn the NMOS term round instead of
   removing it, because VDS then falls by 0.45 of the supply step. The gate also has no window: at
   ss_cold it must sit above 2.8 V at 3.6 V and below 2.85 V at 3.0 V.
2. M1 gets the same cascode as M2 and M3, at the same current density, with its gate tied to the
   cascode's drain. M1, M2 and M3 then share one VDS at every supply, whatever the gate voltage,
   so the gate only needs a window. It is taken from the mid-rail divider's upper tap (TAP,
   0.85 VDD, behind 60.6 pF), which keeps it quiet to about 100 dB at 1 MHz and gives VDS of 0.19
   to 0.53 V on the followers and 0.33 V or more on the cascodes over the corners and supplies. The
   PMOS half is left: -1.1 to -1.8 % in Rx1 over the supply range.
3. The same for M4 to M6 needs the PMOS cascodes' sources between Y - VSG4 + 0.1 V and
   Y - 0.15 V. With the gate at VSS, M4's cascode sits at 0.01 V of VSD at ff_hot and tt (the
   table shows the ss figure only, where it fits). A gate below VSS would be needed, and M5's
   drain can't reach M4's drain level either, because the NMOS sensing-line diodes hold it near
   0.8 V. Not kept.

The aim of +-0.4 % is missed. The best figure, from `signoff sim signoff/inspilo.toml trim
--schematic` at 27 C, 0 uA, over 3.0 to 3.6 V, is -0.82 / +0.75 % at ss_cold and -0.76 / +0.78 %
at ff_hot (attempt 2 with the ISET share in the DAC).

## Supply rejection

With the follower drains off the sensing lines, the exccii schematic alone (ideal ISET, Y held)
turns 10 mV on VDD into 0.9 nA at node A and node B at 1 MHz, against 9.6 and 13.9 nA before.
That exposed a second entry: the ISET line follows VDD through the receiver's PMOS diode, and
its 60 fF of wire load to VSS moves every bias current with the tone (18 nA of the 21.6 nA that
the psr bench read at 10 MHz with exccii's supply alone). The receiver's mirror gates now take
ISET through 544 kOhm of rhigh with 1.0 pF of cap_cmim to VDD, a pole near 290 kHz.

| psr bench, tt, schematic | before | cascodes | cascodes and gate filter |
|---|---|---|---|
| whole macro (nA) | not run | 23.8 | 1.65 |
| exccii's supply alone | not run | 21.6 | 5.6 |
| tdac | not run | 1.8 | 0.16 |
| vmid | not run | 1.7 | 1.7 |
| iout | not run | 4.3 | 4.3 |

On the extracted core before these changes the bench read 34.3 nA for the whole macro and 36.3,
3.3, 9.3 and 4.4 nA for the blocks. The noise bench at tt on the schematic reads 8.24 nA after
the filter.
