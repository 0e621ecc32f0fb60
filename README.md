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
on a clean clone of commit 1f912c3. The commits after it rename bench instances and add
documents, and the model and macro benches at tt gave the same figures to the last digit
after the renames. The CI run of commit 806c984, which adds device comments and notes,
gave the same figures row for row. The ring core and the pulse gate are simulated as extracted from their
layout, the tap buffer, prescaler and bench circuits as schematics, and the counter is
co-simulated in Icarus. The worst value over the four corners is given with its corner:
tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V,
-40 C). The figures at each corner are in the datasheet.

| Row | Limit | Result | At | Status |
|---|---|---|---|---|
| code_error_typical | at most 1 count | 0.53 (code 22, 0.931 ns period) | tt | met |
| code_error | at most 1 count | 0.79 | ss_cold | met |
| counter_clock | at most 250 MHz | 207 | ff_cold | met |
| supply_current | at most 3 mA | 2.47 (ring 2.28, counter 0.20) | tt | met |
| spacing after every enable | 0.42 to 0.58 | 0.49995 to 0.50009 | all | met |
| spacing_tight (stretch) | 0.45 to 0.55 | 0.49995 to 0.50009 | all | met |
| startup_pulses | exactly 2 | 2 after every enable | all | met |
| startup_settle | at most 20 ns | 3.53 | ss_cold | met |
| slope at the stable point | -1.0 to -0.15 | -0.48 to -0.57 | ss_hot, tt | met |
| period_sigma, 30 seeds | at most 1.2 % | 0.29 % | tt | met |
| matching_spacing, 30 seeds | 0.40 to 0.60 | 0.49998 to 0.50002 | tt | met |
| process_ratio at 1.2 V, 27 C | at least 1.2 | 1.60 (1.177 / 0.734 ns) | ss, ff | met |
| impulse_ratio | at most 0.7 | 0.57 | ss_cold | met |
| model_agreement | at most 3 % | 1.61 % | ss_cold | met |
| code_spread, 30 seeds | at most 1.2 % | 0.44 % (code 347, sigma 1.5) | tt | met |
| random_walk_ratio (stretch, an estimate) | at most 0.6 | 0.61 (0.45 to 0.60 elsewhere) | tt | missed, gates nothing |
| logic_failures | 0 | 0 of 407 cases | RTL | met |
| reset_unknowns | 0 | 0 | RTL | met |
| route_violations | 0 | 0 | flow | met |
| setup slack, slow and fast Liberty | at least 0 | 1.928 and 3.026 ns | flow | met |
| hold slack, slow and fast Liberty | at least 0 | 0.223 and 0.065 ns | flow | met |
| spacing_decay (project row) | at most 0.1 | 0.088 | ff_cold | met |
| first_lap_margin (project row) | at least 1.2 | 1.08 | tt | unmet, out of reach, listed |
| region_margin (project row) | at least 1.25 | 1.08 | ss_hot | unmet, out of reach, listed |
| injector_lead (project row) | at least 3 edge times | 4.22 | ff_cold | met |
| prescaler_ratio (project row) | exactly 16 | 16 | all | met |
| prescaler_low_phase (project row) | at least 1.2 | 2.56 | ff_cold | met |

The two start-up margins are unmet at the corners shown and carry the records of three
attempts each (doc/notes/attempts), which is why they may stand. The ring without mismatch starts
with two pulses after every enable at every corner. The four planted faults are caught:
the prescaler output on stage 3 by prescaler_ratio (8), a counting window one cycle long by
logic_failures (233), a narrow injection device by model_agreement (5.03 % at tt), and a
via left out of the lag resistor by LVS of pulse_gate. The matching row rests on the 30
fixed seeds above. A 300-sample run at tt, 30 samples at ss_cold and the crossings are
recorded in doc/corners.md, and their open items are in signoff/pending.

| Bench | What it runs | CPU time at tt |
|---|---|---|
| separation | one gate, 27 pulse pairs, extracted | 3.8 min |
| enable | two rings through six enable cycles, extracted | 8.6 min |
| ring | one ring, 40 ns, extracted, one run of the 32 | 0.7 min |
| impulse | a two-pulse and a one-pulse ring, twice, extracted gates | 4.3 min |
| macro | whole macro with the counter, 450 ns, extracted ring | 7.6 min |
| prescaler | ring, tap buffer and prescaler, and a driver on a falling period | 2.3 min |
| model | gate sweep, tap table, ring, injection and .noise decks, and the model | 1.5 min |
| spread | eight gates under mismatch and the model, one sample of the 30 | 0.7 min |
| flow | the counter through ORFS and OpenSTA at two corners | 1.4 min |
| logic | 407 cases of the counter around the model, and the reset test | 1.0 min |

These are the user and system times of `make -j4 bench-times` at commit 5ecdaee (the
flow with the fix of its script that is committed next), one ngspice thread a bench, with
the sampled benches run once.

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

On 8 cores the CI runs of commits 1f912c3 and 806c984 took 44 and 50 minutes of wall time. Most of it went to
the rows of signoff/braidmon.toml (25 minutes), its planted faults (5 minutes) and the
spacing row of signoff/ring_core.toml (10 minutes), which runs the enable bench on the
extracted core at the four corners once more.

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
