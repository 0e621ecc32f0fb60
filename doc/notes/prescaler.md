# Tap buffer and prescaler

The tap buffer is two inverters near their switching balance (0.5 um NMOS and 1.0 um PMOS, then 1.0 um and 2.0 um), so the stage 7 pulse keeps about its width. Its input is 1.5 um of gate, 3.2 fF at tt, which is 1.9 times a 1 um by 0.13 um NMOS gate. An earlier buffer with skewed inverters widened the pulse by 43 ps at ff_cold, which left the prescaler too short a low phase once the gate's pulses grew wider.

The prescaler is four TSPC divide-by-two stages, each a falling-edge flip-flop with its output fed back to D, and an output inverter, 38 transistors in all. The high phase of the clock precharges y low and sets x, and the evaluation and the output swing happen in the low phase. Stage 1 runs on the tap pulses, and stages 2 to 4 are half its width as their clocks are square waves at half the rate or less. The stage routes are plain capacitors (Cw_div1 to Cw_div3, 2.1 fF each, the value of a minimum cap_cmim at tt), estimates until the cell is drawn.

Stage 1's output pull-down is 1.0 um, twice its first size, so div1, which clocks stage 2, falls fully within a short high phase of the tap.

## Bench

The prescaler bench holds two circuits in one transient and writes them to prescaler.txt, and `python3 -m braidmon.post prescaler --after 12e-9` extracts the figures. Both circuits end in the tap buffer, the prescaler, an sg13g2_buf_1 and the counter clock load of the macro bench (Cw_ck 20 fF and Cw_clock_pins 42 fF).

The first circuit is the ring itself, enabled through a kit buffer as in the ring bench. From 12 ns on, the extractor counts the tap pulses in every ctr_clk period (ratio), takes the shortest ctr_clk period (counter_clock_mhz) and the shortest low phase of tap_clk (ring_low_phase_ps). Every edge is taken at half supply.

The second circuit drives the tap buffer from one pulse gate loaded as stage 7 is in the ring, with the tap buffer, a fourth gate and 3 fF of tap route on its output, fed by a bench source through 1 kOhm and an inverter. The gate makes its pulse width itself. A chain of three gates, tried first, dropped pulses near the ring's own spacing, because the repulsion adds up along the chain. The gates take en through 2 kOhm from a bench source, and inj is tied low. A first run of 2.4 ns measures the loaded gate delay from one pulse. The main run then sends 74 pulses whose period starts at 6 gate delays and shortens by 0.03 gate delays every pulse. The pulse width stays about the same, so the low phase of tap_clk shrinks pulse by pulse.

The first 16 pulses are left out. After them the prescaler divides correctly as long as every stage output crosses half supply exactly once between two falls of its clock (tap_clk for stage 1, the stage before for the others) and every ctr_clk half period spans 8 tap pulses. low_phase_min_ps is the shortest low phase of tap_clk before the first pulse that breaks either rule, and low_phase_margin is ring_low_phase_ps over low_phase_min_ps. Where the driving gate drops or merges a pulse first (a period or high phase 25 % longer than the one before), the sweep ends there and the figure is only the shortest low phase that the gate delivered, which the extractor notes.

| Corner | Ring tap low phase (ps) | Shortest dividing low phase (ps) | Margin | Ratio | ctr_clk (MHz) |
|---|---|---|---|---|---|
| tt | 240.8 | 218.1 or less | 1.10 or more | 16 | 134.2 |
| ss_hot | 404.0 | 399.3 | 1.01 | 16 | 83.0 |
| ss_cold | 435.8 | 403.4 or less | 1.08 or more | 16 | 80.0 |
| ff_cold | 150.8 | 131.7 or less | 1.15 or more | 16 | 207.2 |

These come from the prescaler bench inside the CI run of commit 2b41e10 (`signoff run signoff/braidmon.toml`), with the extracted ring core. At tt, ss_cold and ff_cold the gate dropped a pulse before the prescaler miscounted, so the margin is a lower bound. Only at ss_hot did the prescaler miscount first. The row of at least 1.2 is listed in signoff/pending until a faster driver reaches the prescaler's own limit.

One run took about 1.3 min at tt in the CI run (one ngspice thread among eight).

## Failures met

### 60 ps pulses every 250 ps at the ss corners

With pulses aimed at 60 ps every 250 ps (65 to 67 ps as the bench driver formed them), the divider did not divide at ss_hot or at ss_cold. A 62 ps pulse at ss_hot gave only 0.63 V of 1.08 V at the tap buffer output. On ss devices at 1.08 V an inverter of sg13g2_inv_1 size at fanout 2 takes 67 ps, longer than the pulse. With the first tap buffer the stretched tap pulse was about 150 ps wide, which left a low phase of about 100 ps. That was too short for div1 to rise through its two series PMOS, so div1 stayed between 0.6 and 0.9 V. The ring gives 120 to 180 ps pulses at ss_hot, so the next bench scaled the tap period and width with the measured delay of an inverter.

### Input capacitance over twice a gate input

With 1.84 um of input gate (1.0 um NMOS and 0.84 um PMOS) the tap buffer took 3.8 fF at tt, 2.26 times the 1.69 fF of a 1 um by 0.13 um NMOS gate. The gate-drain charge of an inverter counts about twice, because its output swings the other way. The input inverter is now 1.0 um and 0.5 um, which gives 3.17 fF (1.88 times) at tt and 1.86 to 1.90 times at ss_hot, ss_cold and ff_cold.

### Operating point at ss_cold

At ss_cold the operating point of the bench did not converge. Gmin and source stepping failed and the node voltages came back as NaN. The operating point of the ring bench fails there too, also with the prescaler taken out. Every transient of the prescaler bench now ramps the supply from zero and starts with uic, which is a start from an unknown idle state. At tt, ss_hot and ff_cold, where the operating point converges, the earlier bench was also run from it and divided by 16.

### Stray edges after the start

After the uic start some stage nodes sit at mid levels, for example div1 at 0.57 V at tt. They settle within the first input pulses but can give one early output edge. With two trial tap buffers the first half period came out as 9 pulses at tt and 5 pulses at ss_hot, which the first version of the bench reported as ratio 17 and 13. The divider may start this way. The earlier bench judged full periods only after the first 8 input pulses and printed start_pulses, the number of input pulses up to the output edge after which every half period is 8 pulses, which was at most 10 in every run. The present bench leaves out the first 12 ns of the ring and the first 16 pulses of the falling period.

### Reference delay under the signoff tool

With sg13g2_inv_1 cells as the reference inverters, a scratch configuration of kind analog gave 37.5 ps at tt instead of 43.0 ps, because signoff puts Magic extractions of kit cells in their place for that kind. The earlier bench then built its reference inverters from sg13_lv devices in the deck, which gave 43.0 ps both in plain ngspice and under a scratch configuration of kind models. The present bench scales its sweep with the delay of the product gate instead.

### Narrow pulses tested the harmless side

The earlier bench fed the tap buffer from a bench source through two inverters, with 50 ps pulses every 250 ps at ff_cold (about 157 ps low), and bisected toward narrower pulses. The stages evaluate in the low phase, and the ring's pulses are wide, so that bench left the low phase longer than the ring does and never tested the short low phase. The tap buffer is now driven by pulse gates and the period shrinks instead of the width.

### Stage 1 crossings alone

The first extractor of the present bench judged only the div1 crossings, one per tap pulse. At tt it gave 110.7 ps and a margin of 1.35. From a low phase of about 118 ps on, div1 still crossed half supply once per pulse, but its falls ended at 0.39 to 0.51 V and stage 2 no longer switched (div2 between 0.54 and 0.61 V). The output lost its first count in the half period from pulse 33. Every stage is now judged against its own clock, which gives 122.6 ps and 1.22 at tt.

### Route estimates as MIM devices

The three stage routes were minimum cap_cmim devices inside the product cell, which an extraction would count a second time beside the drawn wires. They are now plain capacitors of the same value at tt, named as route estimates until the cell is drawn.
