# Ring and pulse gate: failures met in the first cut

Each entry gives what was seen, why, and what the circuit or bench does now. The runs
were scratch sweeps of one gate driven by shaped pulse pairs, and the project benches
named in each entry.

## Output pulse cut short by its own edge

The first output stage had e on the PMOS next to out. The rising output coupled through
that device's gate-drain capacitance into e, which is driven only by the weak PMOS of the
pulse-width inverter. e then rose with out and cut the pulse at 0.6 to 0.8 V, and the next
gate did not fire. e now drives the PMOS next to the supply and x the one next to out, and
the NMOS on e is small.

## Rejection edge set by the input pulse width

With a full keeper (hold NMOS on Vcrit) and no gate device in the input stack, Vcrit could
not recover while the input pulse was still high, because the input stack held it against
the reset device. The rejection edge was then the input width plus the recovery, about
3.5 D∞, and the first-lap margin was about 1.0 at tt. The input stack now has a gate device
(MNG) driven by the reset node r, so the input path opens as soon as the reset begins and
the input width no longer holds Vcrit low. The hold NMOS was dropped to stay at 16
transistors, so the keeper is a half keeper.

## Poly resistor in the reset ramp

An rhigh resistor in series with the reset pull-up gave r an RC recovery with a long tail.
At tt the slope was good, but at ss_cold (wcs resistors at -40 C) the RC grew far more than
the transistor delays. The rejection edge moved from 280 ps to 650 ps and past the stable
separation, and the ring lost its pulses at ss_cold in a start-up run. The ramp is now a
minimum-length PMOS charging a MIM capacitor, which follows the core devices over the
corners. This also keeps the reset timing from eroding the process ratio.

## Operating point of the ring

ngspice could not solve the operating point of the ring with its latches at several
corners ("timestep too small"), and the prescaler has the same trouble at ss_cold. Every
bench now ramps the supply from zero in 1 ns and starts the transient with uic, so the
gates reset themselves into their idle state.

## Injector too weak to fire the gates

The first injector drove a 1.5 um inj device from a NOR with a 3 um PMOS stack. Its pulse
reached only 0.86 V and pulled Vcrit down to 0.8 V, so the ring never started. The pulse
former now has a 6 um PMOS stack and the inj devices are as wide as the input devices, so
an injected stage fires like any other.

## Injector close behind a slow enable edge

The first enable buffer (6 um PMOS) drove the eight 7.6 um feet and the route with a
202 ps edge at tt, and the injector, five inverters behind it, fired 176 ps after that edge
ended. The ring started at every corner, but the pulse came about one edge time after the
feet turned on, where three were planned. The buffer is now twice as wide (126 ps edge at
tt) and the injector has eleven trigger inverters, so the pulse comes 3.35 edge times after
the buffered edge at tt, 3.1 at ff_cold and 4.1 at ss_cold (scratch runs of ring_core with
the kit cell driving en). The enable bench prints this lead as a project row.

## Separation sweep with a fixed input width

A gate's output width depends on the width it receives. At ss_cold an 80 ps input pulse
gave a 572 ps output pulse, so a sweep with a fixed source width said little about the ring.
The separation bench now iterates the source width three times to the width the gate
itself produces, and sweeps the pair with that width.

## Macro record too short for done

The first macro bench ran 360 ns. In the first whole signoff run the ring was slower than
in the earlier tt trial, the counter's clear handshake waits for ctr_clk edges, and done
had not risen by the end of the record at tt, ss_hot and ss_cold, so the extractor failed
there. The record
now runs 450 ns, and done rises at every corner.

## Impulse at a fixed delay after the stage input

The first impulse bench started a 100 mV supply dip 20 ps after stage 2's input edge, and
the offsets were only 0.08 to 0.65 ps. With a 300 mV dip at the same time, ss_hot gave 0.005
and 0.046 ps, because its stage had not begun to switch 20 ps after the input edge. The
dip now bottoms halfway between stage 2's input and output edges in both rings, at 300 mV,
which gives offsets of 1.2 to 4.7 ps.

## Coarse separation grid near the knee

The first separation bench swept fixed separations of 20 to 50 ps steps. Near the knee
of the curve this gave a slope of -0.186 at ff_cold, where a sweep scaled to the corner
(multiples of the isolated delay, 0.15 D∞ apart around the stable point) gave -0.110 for
the same gate. The bench now sweeps in multiples of the isolated delay.

## Stable point at the end of the repulsive region (open)

In the separation bench the repulsive region is steep (slope between -0.3 and -1) and
short, and the stable point D = S/4 lies close to its end, so the region margin S_2/S* is
1.0 to 1.1 against the rule of 1.25. The slope row is met at every corner. These attempts
were recorded, each through the separation bench at the four corners. Attempts 1 to 4 used
the fixed grid and attempts 6 to 8 the scaled one.

| Attempt | Change | Region margin (tt, ss_hot, ss_cold, ff_cold) | Slope at ff_cold | First-lap margin, least |
|---|---|---|---|---|
| 1 | reset cap 2.79 um square | 1.00, 1.01, 1.05, 1.00 | -0.124 | 1.46 |
| 2 | reset cap 3.3 um square | 1.04, 1.05, 1.10, 1.02 | -0.186 | 1.36 |
| 3 | reset pull-up 0.85 um instead of 1.11 um | 1.04, 1.05, 1.12, 1.02 | -0.180 | 1.36 |
| 4 | reset device 2.6 um with the 3.3 um cap | 1.00, 1.03, 1.04, 1.00 | -0.113 | 1.37 |
| 5 | PMOS pull-down on r, so the input path never closes | no stable point | none | none |
| 6 | reset cap 3.8 um square | 1.05, 1.07, 1.08, 1.01 | -0.165 | 1.27 |
| 7 | reset cap 4.3 um square | 1.08, 1.09, 1.11, 1.04 | -0.245 | 1.19 |
| 8 | reset cap 3.8 um square, reset device 1.5 um (kept) | 1.08, 1.09, 1.09, 1.05 | -0.320 | 1.27 |

A larger cap lengthens the recovery and moves the stable point up the steep part, which
steepens the slope but costs first-lap margin, and the region margin grows only slowly. A
longer region needs the extra delay to fall linearly with separation over a few hundred
picoseconds, where this gate gives a steep fall followed by a sharp knee. The row stays in
signoff/pending.
