# Stable point attempt 13: 7 kohm rppd lag at every corner

The pull-up's gate followed r through 7 kohm of the kit's rppd into its own gate
capacitance, with no other change to the gate. The separation bench, driven by pulse gates
with the enable through the ring's buffer, ran on the schematic gate at the four corners.

| Figure | tt | ss_hot | ss_cold | ff_cold | Rule |
|---|---|---|---|---|---|
| Slope at the stable point | -0.31 | -0.195 | -0.26 | -0.32 | -1.0 to -0.15 |
| Region margin S_2 / S* | 1.06 | 1.02 | 1.04 | 1.05 | at least 1.25 |
| First-lap margin | 1.24 | 1.38 | 1.37 | 1.23 | at least 1.2 |

The first-lap margin was met at every corner and the region margin at none. The drawn and
extracted ring with this lag lost a pulse at start-up at ss_cold, so the lag was shortened
in attempt 14.
