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

RESULTS_TABLE

## Layout

pulse_gate and ring_core are drawn by one klayout.db script (`make layout`), from the kit's
PCells and hand-placed wires. The eight gates stand in two rows, stage k+4 the point
reflection of stage k, with the enable buffer and the injector between the rows. Both
cells pass the kit's KLayout DRC and LVS in their own configurations of kind analog, and
the project's own LU.b and wide-line spacing checks (`make rules`). Every transistor row
of signoff/braidmon.toml is simulated on the extracted ring core and the extracted gate.
The tap buffer and the prescaler are not drawn and stay schematics. The floorplan and
the layout's failures are in doc/notes/layout.md.

![ring_core layout](doc/plots/ring_core_layout.png)

## Set-up

The tools come with the machine image: ngspice 45, Icarus Verilog 13, Yosys with
read_slang, KLayout 0.30, Magic, Netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. Python
needs numpy, pytest and the klayout module. `make help` lists the targets, and
`make sim BENCH=separation CORNER=tt` runs one bench at one corner.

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
| layout/ | the klayout.db script that draws pulse_gate and ring_core, and its plot |
| rtl/ | counter RTL, its d_cosim wrapper and synthesis script |
| benches/ | ngspice decks run by signoff |
| braidmon/ | Python extractors that turn the decks' records into figures |
| tests/ | pytest tests of the extractors and rule checks, the counter testbench, the co-simulation, and the planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, run by `make crossings` outside CI |
| mk/ | make fragments for the logic, the layout, the rule checks and the corner runs |
| doc/ | design notes, the design review table and failure notes |
