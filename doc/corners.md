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
| `make matching`, tt | extracted ring core, 3.8 kohm lag | 300 | 0.933 ns | 0.379 % | 0.351 to 0.412 % | 2 in every sample, spacing 0.49998 to 0.50002 |
| `make matching`, ss_cold | extracted ring core, 3.8 kohm lag | 30 | | not defined | | 1 in 10 samples (11, 12, 13, 17, 21, 23, 25, 27, 28, 30) |
| `signoff sim ... ring --corner tt --samples 300`, 7 kohm lag (earlier) | schematic gate and ring core | 300 | 0.881 ns | 0.435 % | 0.403 to 0.473 % | 2 in every sample |

At tt the 300-sample run backs the locked row of at most 1.2 % over 30 samples with a
wide margin, and every sample keeps two pulses half a ring apart.

At ss_cold a third of the matched rings lose a pulse at start-up and run on with one, so
their code would read half. The nominal ring starts at ss_cold, and the locked start-up
rows are judged without mismatch, so no CI row sees this. Sample 11 shows the mechanism
(doc/notes/ring.md, start-up under mismatch at ss_cold). It is listed in signoff/pending
as startup_mismatch.

## Crossings

`make crossings` runs the shortest bench of each block (separation for the gate, ring for
the ring core and injector, prescaler for the tap buffer and prescaler) at six crossings
of the ranges, on the extracted gate and ring core with the tap buffer and prescaler as
schematics. The figures below come from `signoff run crossings/crossings.toml` on the
final design (3.8 kohm lag resistor).

| Crossing | Slope | First-lap margin | Region margin | Ring pulses | Ring spacing | Prescaler ratio | Prescaler low-phase margin |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 125 C, bcs | -0.41 | 1.13 | 1.09 | 2 | 0.49998 | 16 | 2.38 |
| sf, 1.2 V, 27 C | -0.51 | 1.13 | 1.09 | 2 | 0.49999 | 16 | 2.95 |
| fs, 1.2 V, 27 C | -0.60 | 1.04 | 1.11 | 2 | 0.49999 | 16 | 2.83 |
| ss, 1.08 V, -40 C, bcs | -0.47 | 1.62 | 1.07 | 2 | 0.49998 | 16 | 3.18 |
| ff, 1.32 V, -40 C, wcs | -0.60 | 1.04 | 1.11 | 2 | 0.49997 | 16 | 2.97 |
| ss, 1.32 V, -40 C, wcs | -0.64 | 1.04 | 1.11 | 2 | 0.49998 | 16 | 3.02 |

Every block works at every crossing: the ring starts and keeps two pulses half a ring
apart, the slope lies inside -1 to -0.15, and the prescaler divides by 16. The project's
own start-up margins miss as they do at the four corners. The first-lap margin falls to
1.04 and the region margin stays at 1.07 to 1.11 (both listed in signoff/pending, and as
crossings, because these crossings are not rows of a CI configuration).

The prescaler column comes from a later run of the prescaler bench alone, after its
driver was changed to pulses of the ring's own width on a falling period
(`signoff sim crossings/crossings.toml prescaler`). The prescaler divides down to a tap
low phase of 54 to 129 ps, 2.4 to 3.2 times shorter than the ring's, and it fails
before the driver does at every crossing. The other columns come from the whole
crossings run before that change, whose prescaler margins (1.03 to 1.21) were bounds set
by the old gate driver.
