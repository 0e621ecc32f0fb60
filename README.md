# braidmon

braidmon is an on-die process monitor macro for IHP SG13G2, built from 1.2 V sg13_lv
devices. A ring of eight pulse gates carries two pulses whose delay-separation dynamics
are repulsive, so the pulses hold each other half a ring apart and share a timing
disturbance instead of accumulating it. Stage 7 drives a tap buffer and a TSPC
divide-by-16 prescaler, and a gated counter in SystemVerilog counts the divided clock
over 16 or 256 periods of a 100 MHz reference. The count is an untrimmed process code.

```
                 ring_en                 s7          tap_clk          ctr_clk
 start  -->+----------+   +-------------------+   +------------+   +-----------+
 wsel   -->| counter  |-->| ring_core         |-->| tap_buffer |-->| prescaler |--+
 clk_ref-->| (SV on   |   |  en buffer        |   +------------+   |  TSPC /16 |  |
 rst_n  -->| stdcell) |   |  injector -> s0,s4|                    +-----------+  |
           |          |   |  s0 -> s1 ... s7  |                                   |
           |          |<--+-------------------+-----------------------------------+
           +----------+--> code[9:0], done, overflow, stall
```

## Results

Every figure below comes from `signoff run signoff/braidmon.toml` inside `bash .ci/run`
on a clean clone of commit 6df103d. The rows of the separation, model and spread benches,
whose decks have changed their time step since, come from the CI run of commit d865c6e
instead. The ring core and the pulse gates are simulated as
extracted from their layout, the tap buffer, prescaler and bench circuits as schematics,
and the counter is co-simulated in Icarus. The worst value over the four corners is given
with its corner: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and
ff_cold (1.32 V, -40 C). The figures at each corner are in the datasheet.

| Row | Limit | Result | At | Status |
|---|---|---|---|---|
| code_error_typical | at most 1 count | 0.52 (code 21, 0.930 ns period) | tt | met |
| code_error | at most 1 count | 0.69 | ss_hot | met |
| counter_clock | at most 250 MHz | 208 | ff_cold | met |
| supply_current | at most 3 mA | 2.48 (ring 2.27, counter 0.21) | tt | met |
| spacing after every enable | 0.42 to 0.58 | 0.49993 to 0.50005 | all | met |
| spacing_tight (stretch) | 0.45 to 0.55 | 0.49993 to 0.50005 | all | met |
| startup_pulses | exactly 2 | 2 after every enable | all | met |
| startup_settle | at most 20 ns | 9.09 | ss_hot | met |
| slope at the stable point | -1.0 to -0.15 | -0.53 to -0.58 | ss_hot, tt | met |
| period_sigma, 30 seeds | at most 1.2 % | 0.34 % | tt | met |
| matching_spacing, 30 seeds | 0.40 to 0.60 | 0.49999 to 0.50001 | tt | met |
| process_ratio at 1.2 V, 27 C | at least 1.2 | 1.60 (1.175 / 0.732 ns) | ss, ff | met |
| impulse_ratio | at most 0.7 | 0.51 (0.31 tt, 0.45 ss_hot), at the datasheet's impulse and timing | ss_cold | met at three corners, not measured at ff_cold, listed |
| model_agreement | at most 3 % | 1.35 % | ss_cold | met |
| code_spread, 30 seeds | at most 1.2 % | 0.38 % (code 346.2, sigma 1.3) | tt | met |
| random_walk_ratio (stretch, an estimate) | at most 0.6 | 0.545 (0.44 to 0.54 elsewhere) | tt | met |
| logic_failures | 0 | 0 | RTL | met |
| reset_unknowns | 0 | 0 | RTL | met |
| route_violations | 0 | 0 | flow | met |
| setup slack, slow and fast Liberty | at least 0 | 1.928 and 3.026 ns | flow | met |
| hold slack, slow and fast Liberty | at least 0 | 0.223 and 0.065 ns | flow | met |
| spacing_decay (project row) | at most 0.1 | 0.083, at the datasheet's impulse and timing | tt | met at three corners, not measured at ff_cold, listed |
| startup_slope (project row) | at least -1 | -0.87 (-0.79 to -0.86 elsewhere) | tt | met |
| startup_yield (project row), 30 seeds | 2 pulses in every sample | 28 of 30 (13 and 17 keep one) | ss_cold | unmet, listed |
| region_margin (project row) | at least 1.25 | 1.10 | ff_cold | unmet, out of reach, listed |
| feet_at_injection (project row) | 0.6 to 0.9 of vdd | 0.61 to 0.77 | ff_cold, ss_cold | met |
| prescaler_ratio (project row) | exactly 16 | 16 | all | met |
| prescaler_low_phase (project row) | at least 1.2 | 1.74 | ff_cold | met |

The ring core now brings the gates' feet up over a few laps, and the injector fires part
way up, so the first laps run slow and the pulses close onto half a ring from the long side.
Stage 7 has no output capacitor and the tap buffer's input is the kit's smallest inverter,
so s7 carries about what the other ring nodes do. Without mismatch the ring starts with two
pulses after every enable at every corner. Under mismatch (`make matching`, doc/corners.md)
all 300 samples at tt and all 30 at ss_hot and ff_cold keep two pulses, and at ss_cold 94
of 100 do (20 of 30 before these changes). The start-up work and its eight attempts are in
doc/notes/ring.md.

Three planted faults are caught: the prescaler output on stage 3 by prescaler_ratio, a
counting window one cycle long by logic_failures, and a via left out of the lag resistor by
LVS of pulse_gate. The fourth, an injection device drawn 0.7 um wide, now stops the
injected gates from firing on the feet ramp at three corners, so the model bench ends with
an error instead of a failing model_agreement, and the fault stands in signoff/pending.
The impulse rows are not measured at ff_cold: there the sign-off dip falls where stage 2's
delay barely responds, the one-pulse ring moves by only 0.065 ps, and no ratio can be
formed (signoff/pending). In scratch runs, the same dip started at stage 2's input edge
gave 0.701 at ff_cold, and held for one stage delay it gave 0.67 to 0.68 at tt, ss_hot and
ff_cold and took a pulse out of the two-pulse ring at ss_cold (datasheet). The region
margin and the ss_cold yield are unmet with their attempts recorded. The capture range of
the settled ring is in the datasheet (`make capture`).

The CPU times below are the user and system times at tt on one 2.0 GHz core, one ngspice
thread a bench, with the sampled benches run once. Separation, spread and model come from
`signoff sim` runs of their present decks on copies of commit 816cd58, and the rest from
`make -j5 bench-times` at that commit, whose other decks are the present ones.

| Bench | What it runs | CPU time at tt |
|---|---|---|
| separation | one gate, 27 pulse pairs, extracted | 4.4 min |
| enable | two rings through six enable cycles, extracted | 16.0 min |
| ring | one ring, 40 ns, extracted, one run of the 62 | 1.5 min |
| impulse | a two-pulse and a one-pulse ring, twice, extracted gates | 16.3 min |
| macro | whole macro with the counter, 450 ns, extracted ring | 22.6 min |
| prescaler | ring, tap buffer and prescaler, and a driver on a falling period | 7.0 min |
| model | gate sweep, tap table, ring, injection and .noise decks, and the model | 5.0 min |
| spread | eight gates under mismatch and the model, one sample of the 30 | 2.7 min |
| flow | the counter through ORFS and OpenSTA at two corners | 3.4 min |
| logic | 407 cases of the counter around the model, and the reset test | 3.5 min |

## Layout

pulse_gate, pulse_gate_tap and ring_core are drawn by one klayout.db script
(`make layout`), from the kit's PCells and hand-placed wires. The eight gates stand in two
rows, stage k+4 the point reflection of stage k, with the enable buffer and the injector
between the rows. Stage 7 is pulse_gate_tap, the same gate without its output MIM, because
the tap route and tap buffer load s7 in its place. pulse_gate and ring_core pass the kit's
KLayout DRC and LVS in their own configurations of kind analog, pulse_gate_tap in
signoff/braidmon.toml, and ring_core passes the project's own LU.b and wide-line spacing
checks (`make rules`). Every transistor row
of signoff/braidmon.toml is simulated on the extracted ring core and the extracted gate.
The tap buffer and the prescaler are not drawn and stay schematics. The floorplan and
the layout's failures are in doc/notes/layout.md.

![ring_core layout](doc/plots/ring_core_layout.png)

## Set-up

The tools come with the machine image: ngspice 45, Icarus Verilog 13, Yosys with
read_slang, KLayout 0.30, Magic, Netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. Python
needs numpy, pytest and the klayout module, and `make plots` also needs matplotlib. `make help` lists the targets, and
`make sim BENCH=separation CORNER=tt` runs one bench at one corner.

Run the whole macro at the typical corner, with the counter co-simulated, and print its
code:

    make macro

Build everything and pass the tests and the sign-off (this is what CI runs):

    make check

On eight 2.0 GHz cores the CI run of commit d865c6e took 91 min 48 s of wall time, with
the three configurations side by side on more jobs than cores (12, 2 and 1). The rows of
signoff/braidmon.toml took 81 min and its planted faults 10 min. The run of commit 816cd58
went past the project CI's two-hour limit, because the gate benches held a 2 ps step over
their 16 ns feet ramp (doc/notes/ring.md). The time stays in signoff/pending until it is
under 35 minutes.

The sign-off is `signoff`, a tool this project needs on the PATH. It judges every row
of the specification at every corner and prints a verdict as its last line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, which `make check` prints at the end.

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file |
| layout/ | the klayout.db script that draws pulse_gate, pulse_gate_tap and ring_core, and its plot |
| rtl/ | counter RTL, its d_cosim wrapper and synthesis script |
| model/ | the real-number ring model in SystemVerilog, read by the model, spread and logic benches |
| flow/ | the counter's ORFS configuration, constraints and the script of the flow bench |
| benches/ | ngspice decks run by signoff, and the SystemVerilog testbench of the logic bench |
| braidmon/ | Python extractors that turn the decks' records into figures |
| tests/ | pytest tests of the extractors and rule checks, the counter testbench, the co-simulation, and the planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, run by `make crossings` outside CI |
| capture/ | the configuration of the capture-range runs, run by `make capture` outside CI |
| mk/ | make fragments for the logic, the flow, the layout, the rule checks, the corner runs, the capture runs, the plots and the bench times |
| doc/ | the datasheet, design notes, failure notes with the attempt records, the design review table and the plots with their generator |
