# Power-up transient stalled at tt

The func bench stopped at tt with "timestep too small" at node iref, 5.4 us into a 10 us
supply ramp, while ss_cold and ff_hot ran. VMID was still at 0.12 V and the LPO input node was
falling by 0.8 V in 80 ns. The same deck ran with a 5 us or a 20 us ramp, and with the 10 us
ramp under a 5 ns step limit, so the stall was numerical.

The bench now ramps the supply over 20 us and reads the pilot after 150 us as before. The code
pins now ramp with the supply, as a driver on the same rail would, because pins held at 3.3 V
during the ramp also stalled ss_cold and ff_hot.

Seen in signoff sim func at tt, ss_cold and ff_hot on the schematic.
