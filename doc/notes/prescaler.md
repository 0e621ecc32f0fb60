# Tap buffer and prescaler

The tap buffer is two inverters, the first at the smallest devices (0.15 um NMOS and 0.3 um PMOS) and the second at 1.0 um and 2.0 um, so the stage 7 pulse keeps about its width. The input was first 1.5 um of gate (3.2 fF at tt). That load slowed stage 7 and the gate after it enough to lose a pulse at start-up under mismatch, so the input is now as small as the kit allows, and stage 7 has no output capacitor (doc/notes/ring.md, start-up under mismatch).

The prescaler is four TSPC stages (cells/tspc_stage.spice) and an output inverter, 38 transistors in all. Each stage is a falling-edge flip-flop with its output fed back, so it divides by two. While the clock is high, y is precharged low and x takes the inverted output. When the clock falls, y rises if x is low, and the output q is pulled the other way through its clocked PMOS or its NMOS. Both output edges happen in the low phase. At tt on the tap clock, q1 crosses half supply about 80 ps after the clock fall when it rises and 110 ps when it falls, because the fall waits for y.

The ring's pulses are wide, so the low phase of the tap clock is the short one, and stage 1 has about twice the widths of the later stages. Stages 2 to 4 take the cell's default widths, since their clocks are square waves at half the rate or less. Stage 1's output pull-down is 1.0 um, so q1, the stage 2 clock, is pulled fully low within one low phase. The stage routes are plain capacitors (Cw_q1 to Cw_q3, 2.1 fF each, the value of a minimum cap_cmim at tt), estimates until the cell is drawn.

| Cell | Port | Use |
|---|---|---|
| tap_buffer | in | stage 7 of the ring (s7) |
| tap_buffer | out | tap clock to the prescaler |
| prescaler | clk | tap clock |
| prescaler | out | counter clock, the tap clock divided by 16 |
| tspc_stage | clk | falling-edge clock |
| tspc_stage | q | output, the clock divided by two |

| Device | Job | Stage 1 (um) | Stages 2 to 4 (um) |
|---|---|---|---|
| XMN_X_DATA, XMN_X_CLOCK | pull x low while the clock and q are high | 0.8 | 0.4 |
| XMP_X_PULLUP | lifts x while q is low | 0.3 | 0.2 |
| XMN_Y_PRECHARGE | clears y in the high phase | 0.6 | 0.3 |
| XMP_Y_PULLUP, XMP_Y_CLOCK | lift y in the low phase when x is low | 0.8 | 0.4 |
| XMP_Q_CLOCK, XMP_Q_PULLUP | lift q in the low phase when y is low | 0.8 | 0.4 |
| XMN_Q_PULLDOWN | pulls q low when y is high | 1.0 | 0.3 |

## Bench

The prescaler bench (benches/prescaler.sp) holds two circuits and runs them one at a time, and `python3 -m braidmon.post prescaler --after 12e-9` extracts the figures from its two records. Both circuits end in the tap buffer, the prescaler, an sg13g2_buf_1 and the counter clock load of the macro bench (20 fF and 42 fF).

The first circuit is the ring itself, enabled through a kit buffer as in the ring bench. The second is a driver that gives pulses of the ring's own high phase at a falling period. A bench source with logistic edges (about 20 ps from 10 to 90 %) feeds a balanced inverter (2 um PMOS, 1 um NMOS) through 1 kOhm, and the inverter drives a copy of the pulse gate's output stage: the series pair of 4.84 um PMOS, the 0.78 um and 0.41 um NMOS and the gate's MIM output capacitor. Its output s7 is loaded as stage 7 is in the ring, by a pulse gate (next_gate) and the tap buffer. At tt the driver's s7 edges are 54 ps rising and 46 ps falling (10 to 90 %) against 67 ps and 92 ps in the ring. After the tap buffer the edges agree within 7 ps (43 to 50 ps rising, 40 to 43 ps falling).

The deck makes these runs in turn:

1. One 300 ps driver pulse with the ring off. It gives the delay of the next gate, which scales the ring run, and a first driver width.
2. The ring for 12 ns plus 240 gate delays with the driver idle, written to prescaler_ring.txt. The deck takes the ring's tap clock period and mean high phase over 8 pulses from 12 ns on.
3. Two trials of four driver pulses at the ring's period. Each corrects the source width by the error of the fourth high phase against the ring's.
4. The sweep, with the ring off, written to prescaler_sweep.txt. Its 100 pulses keep the ring's high phase, and the low phase starts at 1.4 times the ring's and shortens by 0.012 of it every pulse, down to 0.21 of it.

From 12 ns on in the ring record, the extractor counts the tap pulses in every counter clock period (ratio) and takes the shortest counter clock period (counter_clock_mhz), the shortest low phase of the tap clock (ring_low_phase_ps) and its mean high phase (ring_high_phase_ps). Every edge is taken at half supply.

In the sweep the first 16 pulses are left out. After them the prescaler divides correctly as long as every stage output crosses half supply exactly once between two falls of its clock (the tap clock for stage 1, the stage before for the others) and every counter clock half period spans 8 tap pulses. A period or a high phase 25 % longer than the one before marks a pulse that the driver dropped or merged, and the sweep ends there. A stage fault before that point is the prescaler's. A wrong half period that holds the dropped or merged pulse is the driver's, because the count in fractional pulse positions is off across a period that long. A wrong half period that holds no such pulse and follows no stage fault is charged 7 pulses before the edge that starts it, since the delay to the output is not known.

low_phase_min_ps is the shortest low phase before the first failure, and low_phase_margin is ring_low_phase_ps over low_phase_min_ps. Where the driver ends the sweep first, or the prescaler divides on every pulse, the figure is only a bound, which the extractor notes. high_phase_error is the largest share by which a judged high phase differs from the ring's, and over 0.1 the run fails, because the sweep would then not test the ring's pulse shape.

| Corner | Ring tap high (ps) | Ring tap low (ps) | Shortest dividing low (ps) | Margin | high_phase_error | Ratio | Counter clock (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 223.6 | 240.8 | 88.9 | 2.71 | 0.050 | 16 | 134.2 |
| ss_hot | 347.3 | 404.0 | 137.0 | 2.95 | 0.039 | 16 | 83.0 |
| ss_cold | 344.2 | 435.8 | 143.2 | 3.04 | 0.028 | 16 | 80.0 |
| ff_cold | 149.8 | 150.9 | 59.0 | 2.56 | 0.053 | 16 | 207.2 |

These come from `signoff sim signoff/braidmon.toml prescaler --corner CORNER -j 1`, one run at each corner, with the extracted ring core and the tap buffer and prescaler as schematics. At every corner the prescaler failed first, 2 to 4 pulses before the driver merged a pulse, while the tap clock still fell to within 0.1 V of ground. In each case q1 no longer swung fully within the low phase (its rises stopped at 0.7 to 0.9 V, and at three corners its falls at 0.1 to 0.4 V), and stage 2 or 3 then missed or added an edge. The prescaler was not changed.

One run took about 3 min of CPU time at tt (3.0 and 3.2 min in two runs), 4.3 min at ss_hot and ss_cold and 2.4 min at ff_cold, as the user time of signoff and ngspice together.

## Failures met

### A pulse gate as the driver

The previous bench drove the tap buffer from one pulse gate fed by a source on a falling period. The gate made its own pulse width, but it dropped or merged pulses near its rejection edge, which lies only about 10 % below the ring's own spacing. The sweep therefore ended before the prescaler failed at tt, ss_cold and ff_cold, and the margins of 1.10, 1.08 and 1.15 were lower bounds set by the gate. The driver now copies the gate's output stage but takes its width and period from the source, so the low phase can fall far below the ring's.

### Count across a merged pulse

At ss_hot the previous bench gave 1.01, charged to the prescaler at pulse 39 (399 ps low). A re-read of that record showed every stage toggling exactly once per fall of its clock to the end. The driving gate stopped following the source near pulse 46 and merged a pulse at about pulse 50 (a 1198 ps period with an 844 ps high phase). The last counter clock half period ran from tap pulse 46.76 to 54.01 across that merge. Its fractional positions read as 7 pulses, and the extractor charged it to the prescaler 7 pulses before its start. Its drop test only excused a miscount whose charged start lay within 8 pulses before the merge, and this one lay further back. A wrong half period that holds a dropped or merged pulse is now the driver's, and a stage fault before it stays the prescaler's whatever follows. Read with that rule, the same record ends at the merge, with 1.09 as a bound set by the gate.

### Slow driver inverter

A first driver had an inverter of the gate's pulse-width inverter sizes (0.43 um PMOS, 0.5 um NMOS) before the output stage. Its s7 edges matched the ring's (69 ps and 90 ps at tt), but its slow output widened the pulse by 124 ps at tt. The source would have needed about 100 ps pulses, and one of 102 ps gave no tap clock pulse at all. The balanced inverter widens the pulse by about 6 ps.

### Width trimmed on a lone pulse

The width was first trimmed on single pulses from the idle state, which hit the ring's 223.6 ps high phase at tt. In the sweep the same width gave 230 ps, because the tap buffer and the prescaler's clock load are in another state after a run of pulses. The trim now uses the fourth of four pulses at the ring's period, and the swept high phases stay within 2 % of the ring's for all but the last 2 to 7 judged pulses.

### 60 ps pulses every 250 ps at the ss corners

With pulses aimed at 60 ps every 250 ps (65 to 67 ps as the bench driver formed them), the divider did not divide at ss_hot or at ss_cold. A 62 ps pulse at ss_hot gave only 0.63 V of 1.08 V at the tap buffer output. On ss devices at 1.08 V an inverter of sg13g2_inv_1 size at fanout 2 takes 67 ps, longer than the pulse. With the first tap buffer the stretched tap pulse was about 150 ps wide, which left a low phase of about 100 ps. That was too short for q1 to rise through its two series PMOS, so q1 stayed between 0.6 and 0.9 V. The ring gives 120 to 180 ps pulses at ss_hot, so the next bench scaled the tap period and width with the measured delay of an inverter.

### Input capacitance over twice a gate input

With 1.84 um of input gate (1.0 um NMOS and 0.84 um PMOS) the tap buffer took 3.8 fF at tt, 2.26 times the 1.69 fF of a 1 um by 0.13 um NMOS gate. The gate-drain charge of an inverter counts about twice, because its output swings the other way. The input inverter is now 1.0 um and 0.5 um, which gives 3.17 fF (1.88 times) at tt and 1.86 to 1.90 times at ss_hot, ss_cold and ff_cold.

### Skewed tap buffer

An earlier buffer with skewed inverters widened the pulse by 43 ps at ff_cold, which left the prescaler too short a low phase once the gate's pulses grew wider.

### Operating point at ss_cold

At ss_cold the operating point of the bench did not converge. Gmin and source stepping failed and the node voltages came back as NaN. The operating point of the ring bench fails there too, also with the prescaler taken out. Every transient of the prescaler bench now ramps the supply from zero and starts with uic, which is a start from an unknown idle state. At tt, ss_hot and ff_cold, where the operating point converges, the earlier bench was also run from it and divided by 16.

### Stray edges after the start

After the uic start some stage nodes sit at mid levels, for example q1 at 0.57 V at tt. They settle within the first input pulses but can give one early output edge. With two trial tap buffers the first half period came out as 9 pulses at tt and 5 pulses at ss_hot, which the first version of the bench reported as ratio 17 and 13. The divider may start this way. The present bench leaves out the first 12 ns of the ring and the first 16 pulses of the falling period.

### Reference delay under the signoff tool

With sg13g2_inv_1 cells as the reference inverters, a scratch configuration of kind analog gave 37.5 ps at tt instead of 43.0 ps, because signoff puts Magic extractions of kit cells in their place for that kind. The bench then built its reference inverters from sg13_lv devices in the deck, which gave 43.0 ps both in plain ngspice and under a scratch configuration of kind models. The present bench takes its time scale from a pulse gate and the ring instead.

### Narrow pulses tested the harmless side

An earlier bench fed the tap buffer from a bench source through two inverters, with 50 ps pulses every 250 ps at ff_cold (about 157 ps low), and bisected toward narrower pulses. The stages evaluate in the low phase, and the ring's pulses are wide, so that bench left the low phase longer than the ring does and never tested the short low phase. The present bench keeps the ring's high phase and shortens the low phase.

### Stage 1 crossings alone

An earlier extractor judged only the q1 crossings, one per tap pulse. At tt it gave 110.7 ps and a margin of 1.35. From a low phase of about 118 ps on, q1 still crossed half supply once per pulse, but its falls ended at 0.39 to 0.51 V and stage 2 no longer switched (q2 between 0.54 and 0.61 V). The output lost its first count in the half period from pulse 33. Every stage is now judged against its own clock.

### Route estimates as MIM devices

The three stage routes were minimum cap_cmim devices inside the product cell, which an extraction would count a second time beside the drawn wires. They are now plain capacitors of the same value at tt, named as route estimates until the cell is drawn.
