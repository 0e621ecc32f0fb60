# Stable point attempt 9: lagged reset pull-up

The gate of the reset pull-up MPRST was fed from the reset node r through 20 kohm into
5 fF, an ideal resistor and capacitor in a scratch copy of the gate, so the pull-up
followed r with a time constant of 100 ps on both edges. The separation bench, driven by pulse gates,
ran at tt only.

| Figure | Result | Rule |
|---|---|---|
| Slope at the stable point | -0.87 | -1.0 to -0.15 |
| Region margin S_2 / S* | 1.22 | at least 1.25 |
| First-lap margin (D0 + 3 D∞) / S_r | 0.79 | at least 1.2 |

The lag lengthened the repulsive region, which was the aim, but it also held the pull-up
off after the gate fired. The reset then started late and the rejection edge moved out
past the first lap, so the injected pair would not survive. The attempt was dropped. The
whole series is in the ring notes, section "Stable point at the end of the repulsive
region".
