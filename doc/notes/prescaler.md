# Tap buffer and prescaler

The tap buffer is two skewed inverters. The first has a strong NMOS and the second a strong PMOS, so the leading edge of the stage 7 pulse goes through fast and the pulse comes out wider than it went in (by 43 ps at ff_cold and about 110 ps at ss). Its input is 1.5 um of gate, 3.2 fF at tt, which is 1.9 times a 1 um by 0.13 um NMOS gate.

The prescaler is four TSPC divide-by-two stages, each a falling-edge flip-flop with its output fed back to D, and an output inverter, 38 transistors in all. We use the falling-edge form because the tap clock is a narrow high pulse. The short high phase then only precharges y low and sets x, and the evaluation and the output swing happen in the long low phase. Stage 1 runs on the tap pulses, and stages 2 to 4 are half its width as their clocks are square waves at half the rate or less.

## Bench results

The bench derives the tap period and pulse width from the delay of reference inverters of sg13g2_inv_1 size at fanout 2 (8.7 and 1.75 delays). At every corner this is at least as fast and as narrow as the fastest tap the ring gives. The width is measured at half swing at the tap buffer input, and the narrowest pulse comes from a bisection at the same period.

| Corner | Tap period (ps) | Pulse (ps) | Ratio | ctr_clk (MHz) | Narrowest pulse (ps) | Start pulses |
|---|---|---|---|---|---|---|
| tt | 374 | 74 | 16 | 167.0 | 41 | 4 |
| ss_hot | 585 | 117 | 16 | 106.9 | 64 | 8 |
| ss_cold | 587 | 118 | 16 | 106.4 | 67 | 10 |
| ff_cold | 250 | 50 | 16 | 249.9 | 30 | 2 |

With the period and width fixed instead, it divides by 16 at tt with 400 ps and 100 ps (156.3 MHz) and at ss_hot with 600 ps and 150 ps (104.2 MHz). Supply current of the two blocks at tt with 400 ps taps is 92 uA.

## Failures met

### 60 ps pulses every 250 ps at the ss corners

With pulses aimed at 60 ps every 250 ps (65 to 67 ps as the bench driver formed them), the divider did not divide at ss_hot or at ss_cold. A 62 ps pulse at ss_hot gave only 0.63 V of 1.08 V at the tap buffer output. On ss devices at 1.08 V an inverter of sg13g2_inv_1 size at fanout 2 takes 67 ps, longer than the pulse. With the first tap buffer the stretched tap pulse was about 150 ps wide, which left a low phase of about 100 ps. That was too short for div1 to rise through its two series PMOS, so div1 stayed between 0.6 and 0.9 V. The ring gives 120 to 180 ps pulses at ss_hot, so the bench now scales the tap period and width with the measured inverter delay, as given above.

### Input capacitance over twice a gate input

With 1.84 um of input gate (1.0 um NMOS and 0.84 um PMOS) the tap buffer took 3.8 fF at tt, 2.26 times the 1.69 fF of a 1 um by 0.13 um NMOS gate. The gate-drain charge of an inverter counts about twice, because its output swings the other way. The input inverter is now 1.0 um and 0.5 um, which gives 3.17 fF (1.88 times) at tt and 1.86 to 1.90 times at ss_hot, ss_cold and ff_cold.

### Operating point at ss_cold

At ss_cold the operating point of the bench did not converge. Gmin and source stepping failed and the node voltages came back as NaN. The operating point of the ring bench fails there too, also with the prescaler taken out. Every transient of the prescaler bench now starts with uic and the tap source low for 3 ns, which is a start from an unknown idle state. At tt, ss_hot and ff_cold, where the operating point converges, the bench was also run from it and divided by 16.

### Stray edges after the start

After the uic start some stage nodes sit at mid levels, for example div1 at 0.57 V at tt. They settle within the first input pulses but can give one early output edge. With two trial tap buffers the first half period came out as 9 pulses at tt and 5 pulses at ss_hot, which the first version of the bench reported as ratio 17 and 13. The divider may start this way, so the bench now judges full periods only after the first 8 input pulses. It prints start_pulses, the number of input pulses up to the output edge after which every half period is 8 pulses, and this was at most 10 in every run.

### Reference delay under the signoff tool

With sg13g2_inv_1 cells as the reference inverters, a scratch configuration of kind analog gave 37.5 ps at tt instead of 43.0 ps, because signoff puts Magic extractions of kit cells in their place for that kind. The reference inverters are now sg13_lv devices in the deck, which give 43.0 ps both in plain ngspice and under a scratch configuration of kind models.
