# Corners, crossings and mismatch

CI runs the four corners of the specification (tt, ss_hot, ss_cold and ff_cold). The runs
below go further and are made outside CI, by `make crossings` and `make matching`. Every
figure names the run that made it.

## Matching

`make matching` runs the ring bench with mismatch, 100 samples at ss_cold, 30 at ss_hot
and ff_cold and 300 at tt, and `python3 -m braidmon.matching` reads each run. It counts the
samples that keep two pulses, over the first 30 (the seeds of the rows) and over the whole
run, and gives sigma over mean of the period of the two-pulse samples with a 95 % interval
from the normal approximation of the sigma estimate.

### Start-up yield

Samples that keep two pulses after start-up. The first row is the design before the feet
ramp, and the attempts are described in doc/notes/ring.md.

| Design | Run | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| before: fast feet, stage 7 with its MIM, 1.5 um tap input, no tap route | `make matching` (tt, ss_cold), `signoff sim ... ring --samples 10` (ss_hot, ff_cold) | 300 of 300 | 10 of 10 | 20 of 30 (11, 12, 13, 17, 21, 23, 25, 27, 28, 30 lost) | 10 of 10 |
| attempt 5, balanced loads (scratch) | failing samples only | | | 3 of 10 failing | |
| attempt 6, feet ramp (scratch) | 30 samples | | | 28 of 30 (28, 29 lost) | |
| attempt 7, feet ramp, stage 7 without MIM, small tap input, 3 fF tap route (scratch) | 30 samples, 10 at tt | 10 of 10 | | 30 of 30 | |
| attempt 7 drawn (kept) | `make matching` | 300 of 300 | 30 of 30 | 94 of 100, 28 of the first 30 (13, 17, 62, 82, 85, 96 lost) | 30 of 30 |

The ss_hot and ff_cold rows of the old design have 10 samples only, from
`signoff sim signoff/braidmon.toml ring --corner tt,ss_hot,ff_cold --samples 10`, because
the 30-sample runs at those corners were only made on the kept design.

### Period spread

| Run | Netlist | Samples with two pulses | Period mean | Sigma over mean | 95 % interval |
|---|---|---|---|---|---|
| `make matching`, tt | kept design | 300 | 0.931 ns | 0.382 % | 0.354 to 0.415 % |
| `make matching`, ss_hot | kept design | 30 | 1.504 ns | 0.328 % | 0.261 to 0.442 % |
| `make matching`, ss_cold | kept design | 94 | 1.561 ns | 0.384 % | 0.336 to 0.449 % |
| `make matching`, ff_cold | kept design | 30 | 0.602 ns | 0.337 % | 0.268 to 0.454 % |
| `make matching`, tt | before the feet ramp | 300 | 0.933 ns | 0.379 % | 0.351 to 0.412 % |

At every corner the spread is far inside the locked row of at most 1.2 % over 30 samples.
At ss_cold 6 of 100 matched rings still lose a pulse at start-up. Their code would read
about 60 % of the right one. The project row startup_yield asks for two pulses in every
one of 30 samples at ss_cold and is listed in signoff/pending with its best count.

## Crossings

`make crossings` runs the shortest bench of each block (separation for the gate, ring for
the ring core and injector, prescaler for the tap buffer and prescaler) at six crossings
of the ranges, on the extracted gate and ring core with the tap buffer and prescaler as
schematics. The figures below come from `signoff run crossings/crossings.toml` on the
design before the feet ramp and the stage 7 change (3.8 kohm lag resistor). They were not
rerun on the kept design, and the first-lap margin column is the row that startup_slope
has since replaced (the crossings configuration now holds startup_slope).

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
