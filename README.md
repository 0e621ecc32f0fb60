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

Every figure below comes from `signoff run signoff/braidmon.toml` on the commit that
carries this table, on the schematic netlists (junction areas from the kit, wire loads
estimated). Nothing is drawn or extracted yet. The worst value over the four corners is
given with its corner: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C)
and ff_cold (1.32 V, -40 C).

| Row | Limit | Result | At | Source |
|---|---|---|---|---|
| code_error_typical, macro code against the period | at most 1 count | 0.41 (code 23, 0.854 ns period) | tt | schematic, counter in d_cosim |
| code_error | at most 1 count | 0.62 | ff_cold | schematic, counter in d_cosim |
| counter_clock | at most 250 MHz | 221 | ff_cold | schematic |
| supply_current | at most 3 mA | 2.32, transistors only | tt | schematic |
| spacing after every enable | 0.42 to 0.58 | 0.49995 to 0.50008 | all | schematic |
| startup_pulses | exactly 2 | 2 | all | schematic |
| startup_settle | at most 20 ns | 3.27 | ss_cold | schematic |
| slope at the stable point | -1.0 to -0.15 | -0.32 to -0.65 | ff_cold, ss_cold | schematic |
| period_sigma, 30 seeds | at most 1.2 % | 0.46 % | tt | schematic |
| matching_spacing, 30 seeds | 0.40 to 0.60 | 0.5000 | tt | schematic |
| process_ratio, ss over ff at 1.2 V, 27 C | at least 1.2 | 1.53 (1.058 / 0.693 ns) | ss, ff | schematic |
| impulse_ratio | at most 0.7 | 0.51 | ss_cold | schematic |
| first_lap_margin (project row) | at least 1.2 | 1.27 | ss_cold | schematic |
| region_margin (project row) | at least 1.25 | 1.05, unmet | ff_cold | schematic |
| prescaler_ratio (project row) | exactly 16 | 16 | all | schematic |
| injector_lead (project row) | at least 3 en edge times | 3.10 | ff_cold | schematic |
| model_agreement, code_spread, logic, flow rows | | not built | | |

The rows that are not met or not built yet are listed with their reasons in
`signoff/pending`. The supply current still lacks the counter's share.

The delay against separation of one pulse gate, from the separation bench at each corner,
is in doc/plots/separation.png. The stable points lie where the curves cross D = S/4.

| Bench | What it runs | ngspice time of its tt run in that signoff run (one thread, 8 runs at once) |
|---|---|---|
| separation | one gate, 27 pulse pairs | 1.6 min |
| enable | two rings through six enable cycles | 6.9 min |
| ring | one ring, 40 ns, each of 32 runs | 0.6 min |
| impulse | a two-pulse and a one-pulse ring, twice | 3.5 min |
| macro | whole macro with the counter, 450 ns | 8.9 min |
| prescaler | tap buffer and prescaler | 0.5 min |

## Set-up

The tools come with the machine image: ngspice 45, Icarus Verilog 13, Yosys with
read_slang, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python needs numpy and pytest.

Run the whole macro at the typical corner, with the counter co-simulated, and print its
code:

    make macro

Build everything and pass the tests and the sign-off (this is what CI runs):

    make check

The sign-off is `signoff`, a tool this project needs on the PATH. It judges every row
of the specification at every corner and prints a verdict as its last line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, which `make check` prints at the end.

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file |
| rtl/ | counter RTL, its d_cosim wrapper and synthesis script |
| benches/ | ngspice decks run by signoff |
| braidmon/ | Python extractors that turn the decks' records into figures |
| tests/ | pytest tests of the extractors, the counter testbench and the co-simulation |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | design notes, the design review table and failure notes |
