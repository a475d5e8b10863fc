# PMOS follower out of headroom with its well on VDD

With the follower PMOS wells on VDD, M4 to M6 sit 1.5 V from their bulks at mid-rail, and
their VSG at 3 uA is 1.18 V at tt and 1.22 V at ss_cold (-40 C). N4 then sits about 0.3 V
above VSS at ss_cold, which leaves no room for the cascoded sink below M4.

The wells of M4, M5 and M6 are tied to Y instead. The bulk is still fixed while x drives the
sources, so the source-driven law stays I/UT on the PMOS side as on the NMOS side. VSG drops to
0.70 V (tt) and 0.80 V (ss_cold), and N4 sits at 0.82 V at ss_cold, 3.0 V. The shared well
is a single common-centroid island in the layout.

All figures are from the schematic: single-device ngspice runs with the kit's hv models at tt and ss_cold.
