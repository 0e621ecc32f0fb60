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
The separation bench then iterated the source width three times to the width the gate
itself produces, and swept the pair with that width. Driver pulse gates have since taken
over that job (see "Separation table under the ring" and "Weak driver at the slow corners").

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

## Start-up under mismatch at ss_cold

`make matching` ran 30 mismatch samples of the extracted ring at ss_cold, and 10 of them
kept only one pulse. In sample 11 the injector fires stages 0 and 4 at 3.44 and 3.45 ns.
Pulse A leaves stage 3 at 3.917 ns, only 0.47 ns after stage 4 fired on inj, against a
stable separation of about 0.77 ns at this corner, because stages 1 to 3 have never fired
and run at their isolated delay. Stage 4 takes 360 ps for it. Pulse B reaches stage 0 after
0.51 ns and takes 275 ps. Stage 4 has fired late, so its reset has started late, and when
pulse B comes round to it at 4.765 ns, 0.49 ns after that late firing, it is rejected. The
ring runs on with pulse A alone. The nominal ring at ss_cold passes the same first lap
with less delay at stage 4, and a few millivolts of mismatch on the steep part of the curve
decide it.

Attempts so far:

1. The extracted netlists of samples 11, 12, 13 and 17 rerun with the lag resistor at 7 um
   instead of 13 um (about 2.1 kohm), all else unchanged: all four kept two pulses. With
   10 um (2.9 kohm) sample 11 still lost one.
2. A drawn gate with a 1.7 um wide lag resistor (2.0 kohm at tt, pulse_gate and ring_core
   clean in DRC and LVS) in a scratch copy: 3 of the first 9 samples at ss_cold lost a pulse
   (samples 3, 7 and 8). The new layout draws the mismatch onto other devices, so the
   samples that fail differ, but the share does not fall.
3. A start-up that fires every gate once before the pair goes in. A scratch injector fires
   all eight gates together (stages 1 to 3 and 5 to 7 on a new net, prefire, and stages 0
   and 4 on the first of two pulses on inj), and every output pulse then meets a gate in
   reset and dies. Twenty inverters later the second pulse on inj fires stages 0 and 4. It
   comes 0.59, 0.95, 0.96 and 0.39 ns after the prefire at tt, ss_hot, ss_cold and ff_cold,
   1.22 to 1.27 times the settled separation. The runs kept the extracted ring core, cut
   the drawn injector off its route and placed the new one as a schematic at the end of the
   deck, so that each seed draws the same mismatch on the ring as in `make matching`. With
   the new injector unconnected, sample 11 repeated its edges within 1 ps, and the
   unchanged decks lost a pulse in the same ten samples as before. With the prefire, 28 of
   the 30 samples at ss_cold kept two pulses. Samples 11, 12, 13, 21, 23, 25, 27 and 28 now
   start, and every sample that kept two pulses settled within 4.4 ns, with spacings of
   0.49998 to 0.50002 after 20 ns. In sample 11 the first pulse still reached stage 4
   0.47 ns after its output, but stage 4 took 303 ps for it instead of 360 ps. Samples 17
   and 30 still lost a pulse, three laps in, at stage 0, which rejected a pulse arriving
   0.78 ns after the one before, the settled separation. In both, stage 0 had taken 277 to
   308 ps per pulse against 150 to 210 ps at the other stages. With sixteen inverters
   (0.79 ns at ss_cold) sample 11 still lost a pulse. Samples 1 to 10 at tt, ss_hot and
   ff_cold, in 14 ns runs, all kept two pulses. Without mismatch the ring bench kept two
   pulses at all four corners, and the enable bench gave two pulses after all six enables,
   spacings of 0.49996 to 0.50008, a settling time of at most 4.44 ns (ss_cold) and a lead
   of at least 4.21 edge times from the buffered enable to the prefire (ff_cold). These
   were ngspice runs of the decks of
   `signoff sim signoff/braidmon.toml ring --corner ss_cold --samples 13` and of the enable
   bench, with the seed or the corner lines changed, in scratch folders outside the project
   that were not kept.
4. The prefire of attempt 3 drawn into the product. The injector gained a second delay
   chain of twenty inverters and three width inverters on a second logic row, a NOR for
   prefire and an OAI22 for the two pulses on inj, and ring_core routed prefire to the six
   other gates on Metal5 and Metal4 (2268 um2). Both cells passed the kit's DRC and LVS and
   the own rule checks. The gap from the prefire to the pair came out at 1.18 ns at
   ss_cold in the extracted core, about 1.5 settled separations and longer than the 0.96 ns
   of the scratch schematic. `signoff sim signoff/braidmon.toml ring --corner ss_cold --samples 30` then
   kept two pulses in only 11 of 30 samples (18 kept one, sample 23 none). The drawn
   injector changes the order of the devices in the netlist, so every seed draws a new
   mismatch and the samples cannot be matched one to one with `make matching`. In the
   failing samples stages 0 and 4 took 290 to 370 ps on the first lap against 160 to
   200 ps at the other stages. Stages 1 to 3 had last fired 1.2 ns or more before the pair
   reached them, so they ran near their isolated delay, the first gap at stage 4 came to
   0.68 ns against a settled separation of about 0.78 ns, and the injected stage met the pulse
   while its r was still recovering, fired late and recovered late again on the next lap.
   Six of the failing samples were rerun with the extracted netlist edited: with the pair
   eight inverters after the prefire both pulses were lost (the pair met the injected
   stages in reset), with ten none kept two (one lost both), with twelve 2 of 6 kept two,
   and with sixteen or twenty none. The same netlist with the prefire cut off and the pair
   alone lost a pulse in all six. Taking the prefire off stages 0 and 4 does not work
   either, as the prefired stages 3 and 7 then fire the rested stages 4 and 0 at once. The schematic ring at ss_hot, whose
   inj carries no wire load, lost both pulses after the prefire, because its 0.25 ns pair
   pulse ended before the injected gate, still recovering from the prefire, had switched.
   The drawn prefire was therefore not kept, and the product keeps the injector of one
   pulse. These runs used scratch copies outside the project that were not kept.

A shorter lag alone does not fix it, and neither does a prefire. The first lap is the weak
point of starting both pulses at once. Whatever the injector does, the gates between the
two injected stages fire the first time at a longer separation than the settled one and
therefore faster, so the first gap at the next injected stage is short, and under mismatch
at ss_cold a stage on the steep part of the curve turns that into a growing delay. A gate
with a longer repulsive region, where the stable point sits away from the knee
(region_margin), is what this needs, and fourteen attempts on the gate itself are recorded
above. Samples 17 and 30 of attempt 3 show a second limit, a stage 0 that rejects a pulse
at the settled separation, which a change of start-up alone did not reach. Stage 0 is also
the slowest stage of the nominal ring, because its input s7 carries the tap buffer and the
longest route of the core (doc/notes/model.md), so a lighter load on s7 is still to be
tried there. Staggering the two injections lengthens one pulse's first gap by what it
takes from the other.

### Which devices decide it

We reran failing samples with the mismatch of one stage, or of one device, set back to
nominal, on the extracted netlists of the sample runs. In the kit's MOS models mm_ok=0 on
one instance shifts every later draw, so that cannot be used. An alter of the instance's
delvto, factuo, w and l after the netlist is read (for example
`alter @n.xdut.x81.nsg13_lv_nmos[delvto]=0`) leaves every other draw where it was, which we
checked by printing delvto of two other devices before and after such an alter. The runs
were 16 ns long and counted pulses from 11 ns, in scratch folders that were not kept.

- On the ten failing samples of `make matching` at ss_cold, taking stage 7's mismatch off
  turned 7 of them (12, 17, 21, 25, 27, 28 and 30) into two-pulse rings, and stage 3's or
  stage 4's turned 13 and 23. No single stage, nor the injector or the enable buffer,
  rescued sample 11. The stage that drives an injected stage decides it, most often stage
  7, whose output s7 also carries the tap.
- The load on s7 matters as much. No deck had put the route from the s7 pin to the tap
  buffer. With the feet ramp of attempt 6, a 3 fF estimate for that route alone cut the
  two-pulse samples among 13 hard ones (the ten above, 6, 10 and 29) from 11 to 7.
- In the kept design the last failing sample, 17, keeps two pulses once the mismatch of
  stage 4's MPR, MPK or MNINJ, or of the whole stage 3, is taken off. No other device of
  stage 4 and no other whole stage does it. MPR and MPK set when the reset ramp starts and
  how fast it runs, so the rejection edge of the injected stage moves with their
  threshold and length mismatch.

### A start-up criterion from the separation curve

The first-lap margin (D0 + 3 D∞ over S_r) read 1.58 to 1.61 at ss_cold, where the rings
lose pulses, so it did not guard start-up. Its replacement, startup_slope, is the chord of
the delay-separation curve from the first-lap separation S_1 = D0 + 3 D∞ to the stable
point, (D(S_1) - D*) / (S_1 - S*). A spacing error e at a gate leaves it as e (1 + 2 m) for
a local slope m, so the error shrinks only while m lies between -1 and 0. The chord carries
that rule from the stable point out to the first lap.

The same chord was taken in the ring for each sample of the old design's ss_cold run,
from the injected stage's first gap and delay to the settled gap and delay of the
two-pulse ring (the nominal one for the samples that lost a pulse). At the worse of the
two injected stages it read -1.19 to -1.57 in all ten failing samples and -0.95 to -1.19
in the twenty passing ones, 16 of which lay between -1 and -1.19. The chord tells the two
groups apart at about -1.2, with one sample at -1.19 on either side. The limit of -1 from
the gain argument is therefore conservative: no sample with a chord shallower than -1 lost
a pulse, but most of the samples that started were steeper than that. The separation bench reads -0.79 to -0.87 at the four corners on the
nominal gate, and mismatch at ss_cold moves single stages past -1, which the yield row
startup_yield measures directly.

### Attempts on the ring

These continue the numbering above. Unless named, the runs were scratch ngspice runs of the
extracted netlists of `signoff sim signoff/braidmon.toml ring --corner ss_cold --samples 30`
with the edits described, 22 ns long, pulses counted from 16 ns.

5. Balanced loads. The injector moved to stages 1 and 5, a dummy tap buffer and 3 fF on s3,
   and 3 fF on s7: 3 of the 10 failing samples started (12, 13 and 28). The same dummy with
   the injection left at stages 0 and 4 started none, nor did the s7 route alone. With the
   feet ramp of attempt 6 the dummy lost samples that the ramp alone kept (7 of the 13 hard
   samples against 11). Every extra load on a ring node slows the gate that it feeds, so
   balancing by adding load was dropped.
6. Feet turned on gradually. A behavioural source on the 32 foot devices that steps to 0.6
   VDD at 2.3 ns and ramps to VDD over 4 ns kept two pulses in all ten failing samples, over
   8 ns in 9, and from 0.8 VDD over 8 ns in 6. An NMOS follower that steps en_buf to
   VDD - Vtn (0.48 VDD at ss_cold) with a slow PMOS after it started none, because the
   injected pulse died on the weak feet. An enable buffer whose output PMOS is long and
   narrow makes en_buf itself a ramp, and the injector at the far end of en_buf fires part
   way up. With 1 um by 1 um all ten started, with 1 um by 0.5 um nine and with 2 um by
   0.5 um eight. The sizes that can be drawn with shared gate columns, 1.8 um by 2 um in six
   fingers against a 3 um by 2 um NMOS, kept two pulses in 28 of the 30 samples (28 and 29
   lost, in both stage 0 runs 23 % slower than the other stages). Taking the pulse former
   from the fifth or seventh trigger inverter, or a skewed first inverter, moved the
   injection from 0.78 to 0.68 VDD on the ramp and did not change 28 and 29.
7. Stage 7 without its output capacitor, and the tap buffer's input inverter at 0.15 um and
   0.3 um, with the feet ramp of attempt 6 and the 3 fF route. The tap buffer's input and
   the route then stand in for stage 7's output MIM, and s7 carries about what the other
   ring nodes do. The scratch netlists kept two pulses in 30 of 30 samples at ss_cold and
   in the first 10 at tt. Drawn (stage 7 is pulse_gate_tap, the gate without its MIM), the
   ring kept two pulses in 28 of 30 samples at ss_cold
   (`signoff sim signoff/braidmon.toml ring --corner ss_cold --samples 30`, 13 and 17
   lost). The drawn netlist differs from the scratch one in its parasitics and in the
   mismatch draws of the changed devices. This design is kept, and `make matching`
   (doc/corners.md) gives its yield at every corner.
8. Reset devices with more area, on the kept netlists of samples 1 to 4, 13 and 17. MPR at
   twice its width and length in every stage (the same ratio with half the mismatch) lost
   samples 3 and 4 as well, because its larger gate loads xb and moves the whole reset.
   MPR and MPK both at twice the size kept 13 but not 17.

Attempt 7 is kept, and the ss_cold yield row stays in signoff/pending with its best count.
The failures left are set by the reset devices of the injected stage and the stage before
it. Giving them the area that their mismatch needs changes the gate's timing, so it has to
come with a new sizing of the whole reset path and its layout, checked against the slope
and separation rows.

## Feet ramp at start-up

The enable buffer now brings en_buf up over a few laps (10 to 90 % in about 3.4 ns at
ss_cold), and the injector, eleven inverters behind the far end of en_buf, fires while the
feet are still rising. The first laps then run on weak feet while the reset ramps, which do
not pass through the feet, keep their speed, so the gap at the injected stages starts long
and closes onto the stable point from the flat side of the curve. The old row
injector_lead asked for the opposite (the pulse three edge times after fully-on feet) and
was replaced by feet_at_injection, which holds the feet between 0.6 and 0.9 VDD when the
injector pulse reaches half swing. Below about 0.5 VDD the injected gates do not fire
(attempt 6). Once up, en_buf is held by the weak PMOS alone, and it moved by 3 mV at most
while the ring ran (scratch runs at tt and ss_cold).

Two benches had to follow. The gate benches (benches/gate_drive.inc) start their pulses at
16 ns instead of 2.5 ns, once en_buf is fully up. The model's noise deck found no
operating point for its transient with the weak buffer in place ("timestep too small" at
tt, in `signoff sim signoff/braidmon.toml model`), and it ran with en_buf from a source, so
that deck now drives the feet directly.

The impulse bench fitted each ring's phase between 20 and 39.9 ns. In the first CI run with
the feet ramp (commit 4c6af58) the extractor found the rings still settling there at
ss_hot, ss_cold and ff_cold, with the two halves of the window 2.2, 0.33 and 0.023 ps
apart. The bench now fits 50 to 69.9 ns and runs 120 ns, which settles ss_hot and ss_cold
(impulse ratio 0.45 and 0.51 in the CI run of 6df103d). At ff_cold the halves stay
0.023 ps apart while the lap periods of both rings are flat to 0.001 ps from 20 ns on. The
cause is the dip's timing: at ff_cold the dip bottoms where stage 2's delay barely
responds, so the one-pulse offset is only 0.065 ps, and the tenth of it that the check
allows, 0.0065 ps, is less than the 0.023 ps between the halves. Started at stage 2's
input edge, the same dip moves the one-pulse ring by 0.86 ps and the extractor forms a
ratio, 0.701 (scratch run at commit 8b09c01; the datasheet gives the other timings and
lengths). An offset that small also moves with the time step: a scratch run with the
largest time step halved read 0.009 ps. The two impulse rows are listed at ff_cold in
signoff/pending.

The planted fault injection_device_narrow (MNINJ drawn 0.7 um instead of 1.27 um) was
caught by model_agreement before the ramp. With the ramp, the narrow device no longer fires
the injected gate while the feet are still rising at tt, ss_hot and ss_cold, so the model
bench's injection deck finds no d0 and the bench stops with an error, which the fault
check does not count as the row going from pass to fail. The ring with this slip would not
start at all. Measuring d0 at full feet, as the gate tables are, is the change still to
make, and the fault is listed in signoff/pending.

## Impulse offsets fitted over the start-up

With the extracted gates, the impulse ratio read 0.83 at ss_cold and 0.57 at ss_hot. The
extractor fitted each pulse's line to the 20 laps before the impulse at 39.9 ns. At the ss
corners the two-pulse ring makes only about 25 laps by then, so the fit started at 8.6 ns,
while the ring still settled from start-up (lap periods of 1572.1, 1568.6 and 1570.3 ps
against 1569.93 ps settled). The fitted period was off by 0.01 to 0.02 ps, which grows to
0.5 to 0.7 ps over the 20 to 30 laps that follow, as large as the offsets themselves. The
one-pulse ring (laps of 794 ps) was settled in its window, so only the numerator moved.
Summed lap by lap against the settled period, the two pulses at ss_cold carry 1.44 and
1.53 ps against 2.74 ps for the one-pulse ring.

The impulse bench now fits the edges between 20 ns and the impulse, and the extractor fits
each half of that window on its own and fails when the two lines land more than a tenth of
the one-pulse offset apart on the averaged laps. The old 20-lap fit fails that test at
ss_cold (3.3 ps apart) and at ss_hot (1.1 ps). With the window, re-read from the same
scratch runs of the impulse bench (`signoff sim signoff/braidmon.toml impulse`, one corner a
run), the ratio is 0.23 at tt, 0.36 at ss_hot, 0.57 at ss_cold and 0.25 at ff_cold, and the
halves land 0.005 to 0.07 ps apart.

The one-pulse ring runs about 1 % slower than the two-pulse ring (471.8 against 467.5 ps
per pulse at tt), because its tap load sits on one gate in four instead of one in eight.

## Coarse separation grid near the knee

The first separation bench swept fixed separations of 20 to 50 ps steps. Near the knee
of the curve this gave a slope of -0.186 at ff_cold, where a sweep scaled to the corner
(multiples of the isolated delay, 0.15 D∞ apart around the stable point) gave -0.110 for
the same gate. The bench now sweeps in multiples of the isolated delay.

## Separation table under the ring

The first separation bench drove the gate under test from a plain inverter (4 um and 2 um
from a 1 kohm source) and its foot from a bench source. Its table sat 5 to 6 % under the
ring (D* of 101.4 ps against T/8 of 106.8 ps at tt), because a pulse gate's output stage
gives slower edges than that inverter. Driven as in the ring, from two pulse gates that
each fire once, with en through the kit cell and the ring's own enable buffer, the same
gate gave D_inf of 98.5 ps instead of 87 ps at tt, and the stable point moved onto the
flat part of the curve: the slope was -0.147 at tt, -0.107 at ff_cold, -0.133 at ss_cold
and -0.108 at ss_hot (scratch runs of the new bench, `signoff sim ... separation`), so the
slope row failed at every corner. The bench now drives the gate as described, and its D*
sits 1.5 % under the ring's T/8 at tt (110.6 ps against 112.3 ps, ring bench at tt).

## Weak driver at the slow corners

The separation bench fired its two driver gates from a 120 ps source pulse through a 2/1 um
trigger, the drive that the model sweep had already replaced. At the slow corners that
pulse fired the drivers weakly, their pulses came out wide, and the gate under test read a
distorted curve. Its D* sat 4.3 to 4.8 % above the ring's T/8 at ss_hot and ss_cold.
benches/gate_drive.inc now holds the enable chain and the pulse driver (200 ps source
pulse, 4/2 um trigger) for the separation, model sweep, spread and model injection
benches. Since the feet ramp, these benches start their pulses at 16 ns, once en_buf is
fully up.

| Corner | D* before | D* now | T/8 of the ring now | D* against T/8 now |
|---|---|---|---|---|
| tt | 115.0 ps | 115.7 ps | 116.2 ps | -0.4 % |
| ss_hot | 197.2 ps | 186.2 ps | 187.9 ps | -0.9 % |
| ss_cold | 203.9 ps | 192.1 ps | 194.8 ps | -1.4 % |
| ff_cold | 74.9 ps | 75.0 ps | 75.3 ps | -0.4 % |

D* now comes from `signoff sim signoff/braidmon.toml separation --corner tt,ss_hot,ss_cold,ff_cold --samples 0`
on the kept design. T is the nominal ring period of the model bench's ring deck at tt and
ss_cold (`signoff sim signoff/braidmon.toml model --corner tt,ss_cold`) and the mean of the
`make matching` samples at ss_hot and ff_cold. The earlier D* is the datasheet's, from the
old drive. With the new drive S_r at the slow corners reads 585 and 601 ps instead of 418
and 433 ps, the slope -0.53 to -0.58 and the region margin 1.10 to 1.11.

## Stable point at the end of the repulsive region (open)

In the separation bench the repulsive region is steep (slope between -0.3 and -1) and
short, and the stable point D = S/4 lies close to its end, so the region margin S_2/S* is
1.0 to 1.1 against the rule of 1.25. These attempts were recorded, each through the
separation bench. Attempts 1 to 4 used the fixed grid and attempts 6 to 8 the scaled one,
all with the inverter-driven bench.

| Attempt | Change | Region margin (tt, ss_hot, ss_cold, ff_cold) | Slope at ff_cold | First-lap margin, least |
|---|---|---|---|---|
| 1 | reset cap 2.79 um square | 1.00, 1.01, 1.05, 1.00 | -0.124 | 1.46 |
| 2 | reset cap 3.3 um square | 1.04, 1.05, 1.10, 1.02 | -0.186 | 1.36 |
| 3 | reset pull-up 0.85 um instead of 1.11 um | 1.04, 1.05, 1.12, 1.02 | -0.180 | 1.36 |
| 4 | reset device 2.6 um with the 3.3 um cap | 1.00, 1.03, 1.04, 1.00 | -0.113 | 1.37 |
| 5 | PMOS pull-down on r, so the input path never closes | no stable point | none | none |
| 6 | reset cap 3.8 um square | 1.05, 1.07, 1.08, 1.01 | -0.165 | 1.27 |
| 7 | reset cap 4.3 um square | 1.08, 1.09, 1.11, 1.04 | -0.245 | 1.19 |
| 8 | reset cap 3.8 um square, reset device 1.5 um | 1.08, 1.09, 1.09, 1.05 | -0.320 | 1.27 |

The later attempts separate the state control at x from the ramp that opens the input
path, as the published gate separates state control from pulse width (Pulse Ring
Oscillator Tuning via Pulse Dynamics, section II-D). They were run on the pulse-gate-driven
bench at tt first, with ideal resistors and capacitors for the scratch sweeps, and the
kept one at all four corners with the kit's rppd.

| Attempt | Change | Slope | Region margin | First-lap margin |
|---|---|---|---|---|
| 9 | reset pull-up gate through 20 kohm into 5 fF (lags both edges) | -0.87 at tt | 1.22 at tt | 0.79 at tt |
| 10 | 20 to 40 kohm with 10 to 20 fF across it, so the falling edge passes at once | -0.20 to -0.32 at tt | 1.03 to 1.05 at tt | 1.24 at tt |
| 11 | ramp on the input-path gate only, the pull-up on the pull-down node behind 4 to 10 kohm | -0.09 to +0.01 at tt | 1.00 at tt | 1.5 to 1.9 at tt |
| 12 | lag on the rising edge only, with a second pull-down on the lagged node (17 transistors, scratch only) | -0.17 to -0.34 at tt | 1.03 to 1.09 at tt | 0.93 to 1.24 at tt |
| 13 | reset pull-up gate through 7 kohm of rppd and its own gate capacitance | -0.31, -0.195, -0.26, -0.32 | 1.06, 1.02, 1.04, 1.05 | 1.24, 1.38, 1.37, 1.23 |
| 14 | as 13 with 3.8 kohm, extracted gate, no route estimates between the bench's gates (kept) | -0.57, -0.48, -0.51, -0.56 | 1.10, 1.08, 1.08, 1.10 | 1.08, 1.62, 1.61, 1.12 |

Attempts 13 and 14 list tt, ss_hot, ss_cold and ff_cold. Attempt 14 is the drawn gate
after the start-up failure described below. Attempt 9 showed that a lag on the
pull-up does lengthen the region, but a lag on its falling edge also delays the reset
after firing and moves the rejection edge out of reach of the first lap. Attempt 12
removed that with a second pull-down and gave a long tail, but the delay in the tail
decays roughly exponentially with separation. For such a tail of length L, the slope at
the stable point is (D* - D_inf)/L, and S_2 lies L ln(|slope|/0.15) beyond S*, so a region
margin of 1.25 needs D* of at least 1.7 D_inf (at |slope| = 0.41). The stable separation
would then be 6.8 D_inf, while the first lap needs the rejection edge under 3.35 D_inf.
No gate of this family met both margins. Attempt 14 is kept because it meets the slope
row and starts with two pulses at every corner within 16 transistors. The region margin
and the first-lap margin stay in signoff/pending with their best figures.

## Spacing rows blind to the slope

The injector starts the two pulses exactly half a ring apart and the schematic ring has no
mismatch, so the spacing rows read 0.5000 whether the gates repel or not. The impulse bench
now also records stage 3, the first stage after the one whose supply is hit, and the
project row spacing_decay takes the pulse separation error there three laps after the
impulse over the first error it left. A scratch run of the impulse bench at tt with the
reset ramp cut short (reset capacitor 1.14 um square, no lag resistor), a gate whose slope
at the stable point is -0.006, gave 0.90, while the product gate gave 0.055 (first error
4.8 ps). The impulse ratio of the cut-short ring was 0.63, inside its row, so only the new
row tells the two rings apart.

## Pulse lost at start-up at ss_cold, extracted ring

With a 7 kohm lag resistor the extracted ring kept only one pulse at ss_cold, in the enable
bench after every enable and in 16 of the first 22 mismatch samples of the ring bench,
while the schematic ring started at every corner. Both pulses survived the first lap. The
injected stages 0 and 4 then saw their first separations at about 0.85 S*, deep in the
steep part of the curve, and took 318 and 326 ps against a D* of 214 ps. A gate that fires
late also starts its reset late, so the next pulse meets an even shorter recovery. At
stage 4 the delays settled (318, 246, 179 ps), but at stage 0, whose input carries the tap
load, they grew (326, 345 ps) until the third pulse arrived 477 ps after the last firing
and was rejected. The separation bench cannot show this, as its first pulse always finds
a rested gate, and its first-lap margin at ss_cold was 1.58. The lag resistor is now
3.8 kohm (rppd 0.9 um by 13 um, so the drawn heads stay where they were). The extracted
ring then kept both pulses at ss_cold in the nominal ring bench and in 8 of 8 mismatch
samples (`signoff sim signoff/braidmon.toml ring --corner ss_cold --samples 8`), and the
enable bench gave two pulses after every enable there. The slope on the extracted gate
is -0.48 to -0.57 at the four corners (`signoff sim signoff/braidmon.toml separation`).

## Injector lead read from the supply ramp

In the first full run with the drawn ring the enable bench gave an injector lead of 0.37
edge times at ss_cold. The 10 % crossing of the buffered enable was taken during the 1 ns
supply ramp, where en_buf rises briefly before the enable buffer's input is defined. Both
measures now start 1.5 ns into the run, after the ramp, and the lead at ss_cold reads
4.34 in the schematic run and 5.71 in the CI run of commit 2b41e10.

## Gate benches held to a 2 ps step

The project's CI stopped the run of commit 816cd58 at its two-hour limit. On 2.0 GHz
cores the separation deck took 27 min of CPU at tt. Its `.tran 2p 19n` gave no
ceiling, so ngspice held every step to the 2 ps print step (9,544 points a transient), and
since the feet ramp moved the pulses to 16 ns, all but the last 3.5 ns of each of its 28
transients was quiet ramp. The spread and model sweep decks carry the same ramp under a
10 ps ceiling.

These three decks now let the truncation error set the step, with trtol=1 instead of the
default 7, under a 100 ps ceiling (about 700 points a transient). The separation deck at
tt, in scratch runs of `signoff sim signoff/braidmon.toml separation --corner tt` on copies
of commit 816cd58:

| Step | CPU time | Isolated delay | slope | startup_slope | region_margin |
|---|---|---|---|---|---|
| 2 ps, fixed | 26.7 min | 93.92 ps | -0.5766 | -0.8661 | 1.1050 |
| 4 ps ceiling | 17.7 min | 93.98 ps | -0.5772 | -0.8672 | 1.1048 |
| 10 ps ceiling | 8.6 min | 94.37 ps | -0.5777 | -0.8656 | 1.1019 |
| default trtol, 20 to 100 ps ceiling | 2.7 to 4.3 min | 94.17 ps | -0.5763 | -0.8617 to -0.8638 | 1.1023 to 1.1035 |
| trtol=1, 100 ps ceiling | 4.4 min | 93.99 ps | -0.5761 | -0.8656 | 1.1042 |

With the default tolerance the edges already set the step above a 20 ps ceiling, and the
delay reads 0.25 ps long. The 10 ps ceiling of the spread and model sweeps read it 0.45 ps
long. At tt the spread sample now takes 2.7 min instead of 4.2 and the model bench 5.0 min
instead of 7.7. The model's period moved from 0.9274 to 0.9259 ns, so its error against the
transistor ring grew from 0.22 to 0.38 %, and random_walk_ratio fell from 0.598 to 0.545.
At ss_cold the model's error reads 1.354 %, where the CI run of 6df103d gave 1.35 %.

The macro and enable decks were tried with the same step at tt. They ran 19 and 14 % faster,
but the macro's code moved from 21 to 22, because its implied code, 21.52, lies halfway
between, so both keep their fixed ceilings. The ring, impulse and prescaler decks were not
tried.

The CI run of commit 3cc2c22, with these decks and braidmon on eight jobs, passed in
106.6 min. Its last 8 min of rows ran only the four prescaler runs, because the rows start
their runs in order and the prescaler rows came after the 30 ring samples at ss_cold, and
its planted faults took another 20 min, with the prescaler fault's four corners two at a
time. The ring samples now come last, and braidmon runs twelve jobs.
