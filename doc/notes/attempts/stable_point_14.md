# Stable point attempt 14: 3.8 kohm lag, drawn and extracted (kept)

The lag is 3.8 kohm of rppd (0.9 um by 13 um), drawn in pulse_gate and extracted, with no
route estimates between the bench's gates. The separation bench ran on the extracted gate
at the four corners (`make plots` at commit 5ecdaee, and every CI run since the gate was
drawn).

| Figure | tt | ss_hot | ss_cold | ff_cold | Rule |
|---|---|---|---|---|---|
| Slope at the stable point | -0.57 | -0.48 | -0.51 | -0.56 | -1.0 to -0.15 |
| Region margin S_2 / S* | 1.10 | 1.08 | 1.08 | 1.10 | at least 1.25 |
| First-lap margin | 1.08 | 1.62 | 1.61 | 1.12 | at least 1.2 |

The gate meets the locked slope row and the ring starts with two pulses after every
enable at every corner. The region margin misses at every corner and the first-lap margin
at tt and ff_cold. The bound worked out in attempt 12 holds for this gate too, so both
project rows stay open with these figures as their best.
