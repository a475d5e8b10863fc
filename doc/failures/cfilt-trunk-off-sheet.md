# cfilt trunk off the VSS sheet

## Cause

The first cfilt layout ran the CA trunk as a TopMetal1 ring along the south, west and north
edges of the block, outside the Metal5 sheet that carries the bottom plates, while CB ran
between the rows over the sheet. CA saw the substrate over 1538 um2 of trunk, and its pin sat
on the west edge with CB's on the east. The two nodes had different parasitics, and only the
extracted netlist showed it.

## Fix

Both trunks now run west to east in the channel between the two rows, over the sheet, with a
VSS line between them. A plate beside its own trunk joins it with a TopMetal1 tab. A plate
beside the other trunk joins its own through a TopMetal2 jumper that crosses the other trunk
and the VSS line. A VSS guard on TopMetal1 runs round the block, open on the west edge where
CA, VSS and CB leave as pins. The guard, the VSS line and the sheet are tied by TopVia1. The
block grew from 290.8 x 156.6 um to 290.8 x 171.6 um.

## Results

Wiring capacitance from the extracted netlist (`signoff run signoff/cfilt.toml`,
build/signoff/cfilt/netlists/cfilt.spice, capacitance only), and C1, C2 and their ratio at
1 MHz from the cfilt bench in the same run. The substrate is VSS in every bench.

| Figure | Before | After |
|---|---|---|
| CA to VSS | 41.2 fF | 138.4 fF |
| CA to substrate | 48.2 fF | 3.6 fF |
| CB to VSS | 91.2 fF | 138.4 fF |
| CB to substrate | 7.1 fF | 3.6 fF |
| CA to CB | 43.5 fF | 26.1 fF |
| C1 at tt | 28.495 pF | 28.530 pF |
| C2 at tt | 28.504 pF | 28.530 pF |
| C1 / C2 at tt, ss_cold, ff_hot | 0.99969, 0.99972, 0.99965 | 1.00000, 1.00000, 1.00000 |
| Area | 45539 um2 | 49901 um2 |

Each node now carries 142 fF of wiring to VSS, 0.5 % of its 28.4 pF, against 89 and 98 fF
before. The extra 45 to 50 fF comes from the guard and the VSS line beside the outer plate edges
and the trunks. It moves f0 by about 0.1 %, which the trim takes up, and it is the same on both
nodes.
