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
| start | in | a rising edge starts a conversion; hold start and wsel for three clk_ref cycles |
| wsel | in | window of 16 (0) or 256 (1) reference cycles |
| code[9:0] | out | ctr_clk edges counted in the window, held until the next conversion |
| done | out | falls within three clk_ref cycles of start, rises when code is valid or on stall |
| overflow | out | the count passed 1023, code saturates |
| stall | out | the ring gave no counter clock, code is 0 |
| vdd, vss | supply | 1.08 to 1.32 V |

## Conversion

A rising edge on start raises ring_en. The injector fires one pulse into stages 0 and 4
at the same instant, so the ring starts at its stable spacing. The counter first clears its
ctr_clk-domain count through a request and acknowledge pair, which needs the ring to be
running, and then opens the window. Every ctr_clk edge at which the synchronised window is
high is counted. The closed window is synchronised back, the code is captured, done rises
and ring_en falls. A 16-cycle conversion takes about 30 reference cycles and a 256-cycle
one about 270. If the window is not seen high and then low in the counter domain within 8
reference cycles of its close, the conversion ends with stall set and code 0.

The code is about window / (8 T), where T is the ring period, so a 160 ns window and a
0.9 ns ring give a code near 22. The period and code at each corner are given once, in the
characteristics table below.

## Characteristics

The figures come from `signoff run signoff/braidmon.toml` inside `bash .ci/run` on a
clean clone of commit 2b41e10, with the ring core and the pulse gate extracted from their
layout and the counter co-simulated in the macro bench. The supply current is that of the
transistors only, and the counter's share is still to be added.

| Figure | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|
| Ring period, macro bench | 0.931 | 1.506 | 1.563 | 0.602 | ns |
| Counter clock | 134 | 83 | 80 | 207 | MHz |
| Code, 16-cycle window | 22 | 13 | 12 | 33 | counts |
| Code error against the period | 0.53 | 0.28 | 0.79 | 0.20 | counts |
| Supply current with the ring enabled | 2.28 | 1.28 | 1.26 | 3.92 | mA |
| Isolated gate delay D∞ | 93.8 | 169.9 | 176.4 | 62.2 | ps |
| Stable delay D*, separation bench | 115.0 | 197.2 | 203.9 | 74.9 | ps |
| Slope at the stable point | -0.57 | -0.48 | -0.51 | -0.56 | |
| Rejection edge S_r | 356 | 418 | 433 | 227 | ps |
| First-lap margin (D0 + 3 D∞) / S_r | 1.08 | 1.62 | 1.61 | 1.12 | |
| Region margin S_2 / S* | 1.10 | 1.08 | 1.08 | 1.10 | |
| Impulse ratio, two-pulse over one-pulse ring | 0.23 | 0.57 | 0.83 | 0.25 | |
| Spacing decay three laps after the impulse | 0.084 | 0.067 | 0.069 | 0.088 | |

At 1.2 V and 27 C the ring runs at 1.177 ns on ss devices and 0.734 ns on ff devices, a
process ratio of 1.60. Over 30 mismatch samples at tt the period spreads by 0.29 % (sigma
over mean). The macro bench at ff_cold draws 3.92 mA, above the 3 mA that the
specification states at the typical corner only.

The plot below is still that of the first cut's gate on the schematic netlist, before the
lag resistor, and is to be made anew from the drawn gate.

![Delay against separation](plots/separation.png)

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
