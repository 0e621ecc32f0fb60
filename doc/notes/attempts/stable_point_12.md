# Stable point attempt 12: lag on the rising edge only

The pull-up's gate was lagged on its rising edge only, with a second pull-down on the
lagged node so that the falling edge passed at once. This needs a 17th transistor and was
tried in a scratch copy of the gate only. The separation bench, driven by pulse gates, ran
at tt on a few values of the lag.

| Figure | Result | Rule |
|---|---|---|
| Slope at the stable point | -0.17 to -0.34 | -1.0 to -0.15 |
| Region margin S_2 / S* | 1.03 to 1.09 | at least 1.25 |
| First-lap margin (D0 + 3 D∞) / S_r | 0.93 to 1.24 | at least 1.2 |

The reset after firing was fast again, but the delay in the long tail fell off roughly
exponentially with separation. For a tail of length L the slope at the stable point is
(D* - D∞)/L and S_2 lies L ln(|slope|/0.15) beyond S*, so a region margin of 1.25 needs
D* of at least 1.7 D∞. The stable separation would then be 6.8 D∞, while the first lap
needs the rejection edge under 3.35 D∞. Both margins cannot be met together by a gate of
this family.
