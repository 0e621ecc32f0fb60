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
