# braidmon datasheet

braidmon turns the speed of a ring of pulse gates into a process code. The ring holds
two pulses in eight gates, and each gate's delay depends on how long ago the last pulse
passed it. Where the pulses crowd each other the gates slow down, so the two pulses settle
half a ring apart and a timing disturbance of one is shared with the other. Stage 7 feeds a
tap buffer and a TSPC divide-by-16 prescaler, and the counter counts the prescaler output
over 16 or 256 cycles of the 100 MHz reference.

## Pins

| Pin | Dir | Description |
|---|---|---|
| clk_ref | in | 100 MHz reference clock |
| rst_n | in | asynchronous reset, low active |
| start | in | a rising edge starts a conversion, with start and wsel held for three clk_ref cycles |
| wsel | in | window of 16 (0) or 256 (1) reference cycles |
| code[9:0] | out | ctr_clk edges counted in the window, held until the next conversion |
| done | out | falls within three clk_ref cycles of start, rises when code is valid or on stall |
| overflow | out | the count passed 1023, code saturates |
| stall | out | the ring gave no counter clock, code is 0 |
| vdd, vss | supply | 1.08 to 1.32 V |

## Conversion

A rising edge on start raises ring_en. The ring core's enable buffer brings the gates'
feet up over a few laps, and the injector fires one pulse into stages 0 and 4 at the same
instant while the feet are still rising, at 0.6 to 0.8 of the supply. The first laps then
run slower than the settled ring, and the gap between the pulses closes onto half a ring
from the long side. The counter first clears its
ctr_clk-domain count through a request and acknowledge pair, which needs the ring to be
running, and then opens the window. Every ctr_clk edge at which the synchronised window is
high is counted. The closed window is synchronised back, the code is captured, done rises
and ring_en falls. If the window is not seen high and then low in the counter domain within
8 reference cycles of its close, the conversion ends with stall set and code 0.

The diagram shows a 16-cycle conversion in the macro bench at tt (start at 51 ns, one
character a clk_ref cycle from 50 ns, read from the counter's VCD of the `make plots` run).
ctr_clk runs while the ring is enabled, at 134 MHz here.

```
cycle     0    5    10   15   20   25   30
start     _/‾‾‾‾‾\__________________________
ring_en   ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__
clear_req ___/‾‾‾\__________________________
window    ___________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______
done      ‾‾‾\___________________________/‾‾
```

ring_en rises on the third reference edge after start, once start has passed its two-flop
synchroniser. The clear takes 8 cycles, the window 16, and the return of the closed window
4 more, so a 16-cycle conversion takes 31 reference cycles and a 256-cycle one 271. The
code is about window / (8 T), where T is the ring period, because the tap carries two pulses
a period and the prescaler divides by 16.

## Characteristics

The ring core and the pulse gates are simulated as extracted from their layout, the tap
buffer, prescaler and enable cell as schematics, and the counter is co-simulated in Icarus.
Every figure comes from `signoff run signoff/braidmon.toml` in the CI run of commit
6df103d (`bash .ci/run` on a clean clone), but for the separation and model rows, which come
from the CI run of commit d865c6e, after the decks' time step changed (doc/notes/ring.md).
The corners are tt (1.2 V, 27 C), ss_hot
(1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C).

| Figure | tt | ss_hot | ss_cold | ff_cold | Unit | Source |
|---|---|---|---|---|---|---|
| Ring period | 0.930 | 1.502 | 1.558 | 0.601 | ns | macro, extracted ring |
| Counter clock | 134 | 83 | 80 | 208 | MHz | macro, extracted ring |
| Code, 16-cycle window | 21 | 14 | 13 | 33 | counts | macro, extracted ring |
| Code error against the period | 0.52 | 0.69 | 0.16 | 0.26 | counts | macro, extracted ring |
| Supply current with the ring enabled | 2.48 | 1.43 | 1.42 | 4.17 | mA | macro, extracted ring and report_power |
| Isolated gate delay D∞ | 94.2 | 154.2 | 158.8 | 62.2 | ps | separation, extracted gate |
| Stable delay D* | 115.7 | 186.3 | 192.1 | 75.0 | ps | separation, extracted gate |
| Output pulse width | 233 | 364 | 362 | 154 | ps | separation, extracted gate |
| Slope at the stable point | -0.58 | -0.53 | -0.57 | -0.57 | | separation, extracted gate |
| Rejection edge S_r | 357 | 585 | 602 | 227 | ps | separation, extracted gate |
| Start-up chord from D0 + 3 D∞ to the stable point | -0.87 | -0.79 | -0.80 | -0.86 | | separation, extracted gate |
| Region margin S_2 / S* | 1.10 | 1.10 | 1.11 | 1.10 | | separation, extracted gate |
| Feet at the injector pulse | 0.64 | 0.67 | 0.77 | 0.61 | of vdd | enable, extracted ring |
| Settling after enable, worst of six | 5.6 | 9.1 | 7.7 | 3.8 | ns | enable, extracted ring |
| Impulse ratio, two-pulse over one-pulse ring | 0.31 | 0.45 | 0.51 | not measured | | impulse, extracted gates |
| Spacing decay three laps after the impulse | 0.083 | 0.034 | 0.054 | not measured | | impulse, extracted gates |
| Model period against the ring | 0.38 | 0.80 | 1.35 | 0.22 | % | model, tables of the extracted gate |
| Code, 256-cycle window | 346 | 215 | 208 | 533 | counts | model |
| Random-walk ratio, an estimate | 0.55 | 0.54 | 0.44 | 0.50 | | model with .noise jitter |

The impulse rows hold for one impulse, the same in both rings: a 300 mV dip of 20 ps fall
and 20 ps rise, from a source through 50 ohm into stage 2's supply, bottoming midway
between stage 2's input and output edges of the first pulse after 70 ns. At that point of
the cycle stage 2's delay responds little to the dip. The same dip started at stage 2's
input edge, or held there for a stage delay, moves both rings further and gives a higher
ratio, as the table below shows. Its first row is the sign-off figure from the CI run of
6df103d. The rest come from scratch runs of the impulse bench at commit 8b09c01 (`signoff
sim signoff/braidmon.toml impulse --corner CORNER`, one corner a run, on a copy of the bench
with the dip's start, length or source resistance edited). The unedited bench in the same
scratch runs read the first row again, 0.31, 0.45 and 0.51, and at ff_cold the same
0.065 ps offset and failed settling check. The held dip lasts one stage delay, stage 2's
input to output edge: 125, 196, 208 and 82 ps at tt, ss_hot, ss_cold and ff_cold.

| 300 mV dip into stage 2's supply | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Bottoming midway, 50 ohm (sign-off): ratio | 0.31 | 0.45 | 0.51 | not formed |
| the same, one-pulse ring's offset | 0.34 ps | 0.64 ps | 2.7 ps | 0.065 ps |
| Starting at stage 2's input edge, 50 ohm: ratio | 0.56 | 0.55 | 0.53 | 0.701 |
| the same, one-pulse ring's offset | 2.5 ps | 2.8 ps | 4.7 ps | 0.86 ps |
| Starting there, held one stage delay, 50 ohm: ratio | 0.68 | 0.68 | a pulse lost | 0.67 |
| Starting there, held one stage delay, 10 ohm: ratio | 0.64 | 0.65 | not run | 0.64 |

At ff_cold the dip started at stage 2's input edge gives 0.701, just over the
specification's 0.7. At ss_cold the held dip through 50 ohm leaves the two-pulse ring
running with one pulse. Through 10 ohm the held dip gives a spacing decay of 0.107 at
ss_hot and 0.104 at ff_cold, over the project's 0.1 (0.098 at tt); the other runs that
form a figure meet it.

At ff_cold the impulse rows are not measured. The sign-off dip falls where stage 2's delay
barely responds there, so the one-pulse ring moves by only 0.065 ps, and the extractor's
check that its fit window has settled, which allows a tenth of that offset, fails with the
window's two halves 0.023 ps apart. No ratio can be formed, and the rows stay listed in
signoff/pending.

The specification states the supply current at tt only, where it is 2.48 mA against at
most 3 mA. At ff_cold the macro draws 4.17 mA.

## Capture range

The repulsion restores the spacing only while the pulses stay far enough apart. If one
pulse is moved so close to the other that a gate meets the later of the two while it is
still in reset, that gate rejects it. The ring then runs on with one pulse until ring_en
falls, and the tap sees about two thirds of its normal edge rate. The capture range is the largest shift of one pulse of the settled ring from
which the ring returns to two pulses half a ring apart.

We shift one pulse as it leaves stage 7 and measure the shift at s7, at the mid-supply
crossing, against the time at which the same pulse would have crossed in the settled ring.
A late shift moves the pulse toward the pulse behind it, and an early shift moves it toward
the pulse ahead. With two pulses in the ring these are the same pulse, so a shift d either
way leaves gaps of T/2 - d and T/2 + d, where T is the ring period. The two directions only
differ in which pulse meets the short gap, and both are measured. The capture range is the
smaller of the two.

The capture bench (benches/capture.sp) runs the extracted ring core with the enable, tap
route, tap buffer, prescaler and counter input of the ring bench, and reads the settled
ring from 16 ns.
Once the ring has settled, s7 is driven for one period by its own waveform of one period
earlier, through ideal delay lines. In that copy one pulse (A) is taken from a line that is
longer by the shift, so A leaves stage 7 shifted with its settled shape and the other
pulse (B) passes unchanged. The ring then runs for twelve more periods, and a run counts as
captured when the last three hold two pulses with every spacing within 0.42 to 0.58. In each
direction a bisection between no shift and a shift that loses a pulse brackets the edge in
five runs, to about 1 % of T. The post step measures every shift from its record, checks
that B left stage 7 within 0.001 T of its settled time, and fails unless the runs bracket a
single edge to 2 % of T.

The table gives the capture range and, for each direction, the largest shift that was
captured and the smallest that lost a pulse, as fractions of T. The true edge lies between
the two, so the range given is the captured end. The figures come from
`signoff sim capture/capture.toml capture --corner tt,ss_hot,ss_cold,ff_cold -j 2`, which
is what `make capture` runs, on the tree of commit 3265fa6.

| Corner | Ring period T | Capture range | Fraction of T | Late shift, captured / lost | Early shift, captured / lost |
|---|---|---|---|---|---|
| tt | 0.929 ns | 84 ps | 0.090 | 0.090 / 0.100 | 0.099 / 0.108 |
| ss_hot | 1.504 ns | 128 ps | 0.085 | 0.085 / 0.095 | 0.095 / 0.105 |
| ss_cold | 1.558 ns | 112 ps | 0.072 | 0.072 / 0.082 | 0.072 / 0.083 |
| ff_cold | 0.602 ns | 55 ps | 0.092 | 0.092 / 0.100 | 0.108 / 0.117 |

The early side holds at least as much as the late side at every corner, so the range is
set by late shifts. A ring that starts with its pair 3/8 of a ring apart (0.125 T off)
lies outside the range at every corner. The ring core before the feet ramp and the stage 7
change, which carried the tap buffer's 1.5 um input on s7, gave 70, 106, 46 and 55 ps (at
commit 71883e2 with the route switched in after start-up).

## Code against process

The code follows the ring period, and the period follows the speed of the core
transistors, because every device in the gate is at minimum length and the only resistor
is a short lag on the reset pull-up. With a 256-cycle window the code is about 320 / T,
with T in ns.

| Case | Ring period | Code, 256 cycles | Source |
|---|---|---|---|
| ff devices, 1.2 V, 27 C | 0.732 ns | 437 | ring bench, extracted ring, CI run of 6df103d |
| ss devices, 1.2 V, 27 C | 1.175 ns | 272 | ring bench, extracted ring, CI run of 6df103d |
| tt, 30 mismatch samples | | 346.2, sigma 1.32 (0.38 %) | spread bench, CI run of d865c6e |

The process alone (ss against ff at 1.2 V and 27 C) moves the period by a factor of 1.60
and the code by some 160 counts. Mismatch between instances on one die spreads the code by
1.3 counts (one sigma), so a process step of a few percent shows well above the spread. The
256-cycle codes of the ring periods above are worked out from 320 / T, and the sampled code
comes from the model fed with the per-gate tables of each sample. The model code at tt
(346) matches the mean of the samples. Over 300
mismatch samples of the extracted ring at tt (`make matching` on the kept design) the
period spreads by 0.382 % (95 % interval 0.354 to 0.415 %), and all 300 keep two pulses. At
ss_cold 94 of 100 samples keep two pulses after start-up and 6 run on with one, whose code
would read about 60 % of the right one (doc/corners.md).

## Supply current

The supply current is the mean over the enabled ring in the macro bench. The ring core,
tap buffer and prescaler part is the transistor current. The counter draws nothing under
co-simulation, so its share is OpenSTA's report_power of the synthesised counter with the switching
activity of the macro run's VCD. The Liberty is the kit's nearest in supply, then in
temperature (typ at 1.2 V for tt, slow at 1.08 V and 125 C for both ss corners, fast at
1.32 V and -40 C for ff_cold).

| Part | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|
| Ring core, tap buffer and prescaler | 2.27 | 1.27 | 1.26 | 3.91 | mA |
| Counter, report_power | 0.21 | 0.16 | 0.16 | 0.26 | mA |
| Total, macro.idd_ma | 2.48 | 1.43 | 1.42 | 4.17 | mA |

Most of the current is the ring's own switching, eight gates each firing twice a period
into their output load and the next input. It scales with frequency and the square of the
supply, so ff_cold at 1.32 V draws 1.7 times the tt current. The ring draws current only
while ring_en is high, for 31 or 271 reference cycles a conversion.

## Area

| Block | Size | Area | Source |
|---|---|---|---|
| pulse_gate | 15.30 x 11.25 um | 172 um2 | drawn |
| pulse_gate_tap (stage 7, no output MIM) | 15.30 x 11.25 um | 172 um2 | drawn |
| ring_core (seven pulse_gate, one pulse_gate_tap, injector, enable buffer) | 65.00 x 29.84 um | 1940 um2 | drawn |
| counter | 241 cells | 5028 um2 of cells in a 22418 um2 block | flow bench at commit 5ecdaee, 40 % utilisation |
| tap buffer and prescaler | 42 transistors | | not drawn |

The counter's block is set by the flow's 35 % target utilisation, which leaves room for
the hold buffers, and can shrink when the macro is floorplanned.

## Plots

The plots are made by `make plots` (doc/plots/make_plots.py) from the separation, impulse
and macro benches at the four corners, and the layout plot by `make layout-plot`. The three
curve plots come from the `make plots` run at commit 5ecdaee, on the design before the feet
ramp, the stage 7 change and the shared gate drive, and have not been remade. The layout
plot shows the kept design.

![Delay against separation](plots/separation.png)

The circles mark the stable point D = S/4 at each corner. It sits where the curve starts to
flatten, which is why region_margin stays under its 1.25.

![Period and code over the corners](plots/corners.png)

![Impulse response](plots/impulse.png)

The sign-off impulse on stage 2's supply moves the one-pulse ring's phase for good. In the
two-pulse ring the pulse that was hit falls behind the other, the repulsion closes the gap
within a few laps, and both settle at a common offset well below the one-pulse ring's.

![ring_core layout](plots/ring_core_layout.png)

## The pulse gate

The gate follows the pulse gate with separate state-control and pulse-width paths of
Pulse Ring Oscillator Tuning via Pulse Dynamics (section II-D). A rising input pulls the
critical node Vcrit (x) down through the input device, the gate device and the foot. The
output NOR turns x falling into an output pulse, whose width is set by the slow rise of e,
the pulse-width inverter. The keeper inverter drives xb, which pulls the reset node r down.
r closes the gate device at once and turns on the reset device through a 3.8 kohm rppd, so
x is restored and a second pulse cannot fire the gate until r has come back up. r recovers
through a small PMOS into a MIM capacitor, and the reset device follows it some 10 ps
later. A pulse that arrives while r is still recovering meets a weak input path and a
reset device that is still on, so it leaves late. That is the repulsive region.

| Device | Function | Size (um) |
|---|---|---|
| MNIN, MNINJ | input and injection pull-down | 1.27 / 0.13 each |
| MNG | gate device, driven by r | 4.72 / 0.13 |
| MNF | foot and threshold control, driven by en | 7.6 / 0.13 |
| MPK, MNK | keeper and reset inverter x to xb | 1.44, 1.56 / 0.13 |
| MPH | hold PMOS of the half keeper | 0.32 / 0.13 |
| MNR, MPR | reset node r driver | 3.37, 1.11 / 0.13 |
| CR | reset ramp capacitor, cap_cmim | 3.8 x 3.8 |
| RL | lag from r to the reset pull-up gate, rppd | 0.9 x 13 (3.8 kohm) |
| MPRST | reset pull-up on x | 1.5 / 0.13 |
| MPE, MNE | pulse-width inverter x to e | 0.43, 1.79 / 0.13 |
| MPO1, MPO2, MNO1, MNO2 | output NOR of x and e | 4.84, 4.84, 0.78, 0.41 / 0.13 |
| CO | output load, cap_cmim | 1.15 x 1.14 |

### What changed from the published gate

In the published gate the threshold control is an element of its own, the reset loop
sets where the curve lies along the separation axis, and the PMOS to NMOS ratio at Vcrit
sets the delay and the slope of region 2. Here every device is an sg13_lv transistor of a
single threshold at minimum length, at 1.2 V, in 16 transistors. Four things changed:

- The threshold control is the foot device driven by the buffered enable at full swing,
  not a separate control level. With a single threshold there is no second device type to
  move Vcrit's trip point, so the trip point is set by the ratio of the input stack to the
  reset and hold PMOS.
- The input stack has a gate device driven by the reset node. At 1.2 V the output pulse
  must be about two gate delays wide for the prescaler, and with a plain input stack the
  incoming pulse held Vcrit low until it ended, so the rejection edge followed the pulse
  width and the first lap after injection failed. The gate device opens the input path as
  soon as the reset starts.
- The reset timing is a PMOS charging a MIM capacitor instead of a chain of inverters. A
  chain long enough for the recovery did not fit into 16 transistors beside the gate
  device. A poly resistor as the main ramp, which was tried, does not track the
  transistors over the corners, so the only resistor is a short lag of some 10 ps on the
  reset pull-up's gate. It keeps the pull-up fighting the input path after the path has
  opened, which is the state control apart from the input ramp that the published gate
  gets from its separate reset loop.
- The keeper is a half keeper (hold PMOS only), because the gate device makes the hold
  NMOS unnecessary and its transistor was needed for the gate device.
