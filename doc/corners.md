# Corners, crossings and mismatch

CI runs the four corners of the specification (tt, ss_hot, ss_cold and ff_cold). The runs
below go further and are made outside CI, by `make crossings` and `make matching`. Every
figure names the run that made it.

## Matching

`make matching` runs the ring bench with 300 mismatch samples at tt and 30 at ss_cold,
and `python3 -m braidmon.matching` gives sigma over mean of the period with a 95 %
interval from the normal approximation of the sigma estimate.

| Run | Netlist | Samples | Period mean | Sigma over mean | 95 % interval | Pulses |
|---|---|---|---|---|---|---|
| `signoff sim signoff/braidmon.toml ring --corner tt --samples 300`, lag resistor of 7 kohm | schematic gate and ring core, no route estimates | 300 | 0.881 ns | 0.435 % | 0.403 to 0.473 % | 2 in every sample |

The 300-sample run was made on the schematic netlists while the layout was drawn, with the
7 kohm lag resistor that the extracted ring later showed to be too long (see the notes on
the ring). It backs the locked row of at most 1.2 % over 30 samples with a wide margin. It
was not repeated on the extracted ring with the final 3.8 kohm resistor, because the run
takes about three hours of CPU time. The 30-sample run of the CI sign-off on the extracted
ring is the figure of the matching row.

With the 7 kohm resistor, 16 of the first 22 samples of the extracted ring at ss_cold kept
only one pulse (`signoff sim signoff/braidmon.toml ring --corner ss_cold --samples 30`,
stopped there). With the final 3.8 kohm resistor, the extracted ring at ss_cold kept both
pulses in 8 of 8 samples, with a period of 1.562 to 1.567 ns and a sigma over mean of
0.099 % (`signoff sim signoff/braidmon.toml ring --corner ss_cold --samples 8`). The
30-sample run at ss_cold that `make matching` holds was not made in full.

## Crossings

`make crossings` runs the shortest bench of each block (separation for the gate, ring for
the ring core and injector, prescaler for the tap buffer and prescaler) at six crossings
of the ranges, on the extracted gate and ring core with the tap buffer and prescaler as
schematics. The figures below come from `signoff run crossings/crossings.toml` on the
final design (3.8 kohm lag resistor).

| Crossing | Slope | First-lap margin | Region margin | Ring pulses | Ring spacing | Prescaler ratio | Prescaler low-phase margin |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 125 C, bcs | -0.41 | 1.13 | 1.09 | 2 | 0.49998 | 16 | 1.21 |
| sf, 1.2 V, 27 C | -0.51 | 1.13 | 1.09 | 2 | 0.49999 | 16 | 1.13 |
| fs, 1.2 V, 27 C | -0.60 | 1.04 | 1.11 | 2 | 0.49999 | 16 | 1.03 |
| ss, 1.08 V, -40 C, bcs | -0.47 | 1.62 | 1.07 | 2 | 0.49998 | 16 | 1.10 |
| ff, 1.32 V, -40 C, wcs | -0.60 | 1.04 | 1.11 | 2 | 0.49997 | 16 | 1.13 |
| ss, 1.32 V, -40 C, wcs | -0.64 | 1.04 | 1.11 | 2 | 0.49998 | 16 | 1.03 |

Every block works at every crossing: the ring starts and keeps two pulses half a ring
apart, the slope lies inside -1 to -0.15, and the prescaler divides by 16. The project's
own margins miss as they do at the four corners. The first-lap margin falls to 1.04 and
the region margin stays at 1.07 to 1.11 (both listed in signoff/pending). The prescaler's
low-phase margin is a lower bound only, because the driving gate drops or merges a pulse
before the prescaler miscounts (listed too). These crossings are not rows of a CI
configuration, so their misses are listed in signoff/pending under the project key
crossings.
