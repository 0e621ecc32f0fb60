# Ring model and spread

## Where the model departs from the ring

The model takes each gate's delay from one table of the separation sweep, so every gate
but stage 7 is the gate of model_sweep.sp, driven by a pulse gate and loaded by one. In the
extracted ring the gates are not all alike. The per-stage delays of the transistor ring
(ring.txt of the model bench at commit 673974e, stages 0 to 7) are

| Corner | Stage 0 | Stages 1 to 3 | Stage 4 | Stages 5 and 6 | Stage 7 | Unit |
|---|---|---|---|---|---|---|
| tt | 123.0 | 114.1 to 115.8 | 116.9 | 114.2, 114.3 | 118.6 | ps |
| ss_hot | 199.0 | 184.6 to 187.4 | 188.8 | 184.6, 184.8 | 191.8 | ps |
| ss_cold | 215.7 | 190.1 to 192.6 | 196.5 | 190.4, 190.6 | 196.3 | ps |
| ff_cold | 79.3 | 74.0 to 75.1 | 75.5 | 74.0, 74.0 | 77.2 | ps |

Stage 0 is 5 to 25 ps slower than the rest. Its input is s7, which carries the tap buffer
and the longest route of the core (the row crossing back to stage 0), so it sees a slower
input edge than any gate in the sweep. Stage 4 sits behind the other row crossing and is a
few picoseconds slower. The stage 7 table holds stage 7's own tap load, but no table holds
the slow edge that stage 0 receives. This is most of the 1.6 % period error at ss_cold,
where the slow input edge costs the most. The row is met at every corner, so we keep one
table for the plain gate. A third table for stage 0, measured behind a tap-loaded driver
with the row-crossing route, would be the next step if the error grew.

## Random-walk estimate

model.random_walk_ratio compares the tap phase variance rate of the model, with a white
noise term on every gate delay, against an inverter ring of equal frequency and power. The
noise term is the rms delay jitter of one gate, from a .noise run of the gate (model_noise.sp)
at a DC input bias near its switching threshold, with the next gate as load. The inverter's
comes from the same run of an sg13g2_inv_1 loaded by another. Each jitter is the input-referred
noise integrated up to the stage's own bandwidth, over the slope of its input edge. ngspice has
no periodic noise analysis and its devices are silent in transient, so this small-signal
reading at one bias point leaves out the large-signal part of the switching. The figure is an
estimate, good to compare the two rings, not a jitter specification. In the CI run of
commit d865c6e it reads 0.545 at tt, under the stretch limit of 0.6, and 0.44 to 0.54 at
the other corners.

## Spread bench at 4.1 separations

The first spread grid swept the drivers at separations of 4.1, 4.5, 4.9 and 5.5 times the
isolated delay. At 4.1 the driver gates themselves sat on the steep part of their curve, so
their second and third pulses left further apart than the source's, at 4.7 or more. The gate
under test then met its third pulse behind a close pair and either read it some 40 ps slow
or rejected it. In 26 of 30 samples at tt the table reader stopped on a rejected point above
a passing one. The grid is now 4.5, 4.8, 5.1 and 5.6 times the isolated delay, which brackets
the stable separation (4.6 to 4.9 times) on the flat side of the driver's curve.

## Planted fault on the model row

The fault injection_device_narrow draws the injection device MNINJ 0.7 um wide instead of
1.27 um. The model's table takes the first pulse of each pair on inj, so with a narrow
MNINJ the first pulse fires the gate some 38 ps late at tt (isolated delay 132.8 ps
against 94.4 ps), and every delay in the table is paired with the wrong separation. The
ring's pulses all arrive on in after the first lap, so its period hardly moves. In scratch
runs of the model bench on a patched copy (`signoff sim signoff/braidmon.toml model`) the
period error was 5.03 % at tt and 4.30 % at ff_cold, and 1.17 % and 0.67 % at ss_hot and
ss_cold, with two pulses in the ring at every corner.

Faults that keep more memory of earlier pulses in the gate moved the error far less. A
weaker reset pull-down MNR (2.0 and 1.5 um) gave 0.20 % and 0.04 % at tt, because the
reset is self-timed. x recovers only once r has fallen far enough, so r keeps almost no
memory of the pulse before last, and a weak MNR shifts the whole table instead. At 1.0 um
the ring died on its first lap. A weaker pulse-width NMOS MNE gave 0.6 to 0.8 %.

## Noise deck sensitive to the operating point (open)

model_noise.sp biases the gate's input at its switching threshold and solves one operating
point. During the fault search some small device changes (MNO2 at 0.15 um, MNIN at 0.26 um
length, MNINJ at 0.75 um) made the gate settle in a state that is not armed, or stopped the
inverter chain's transient from converging. The extractor stops when the reset node is not
high at the bias, so the whole model bench then failed although its period figures were
fine. The product gate passes at every corner. A bias found by a sweep of the input instead
of a single operating point would make the estimate robust to such changes.
