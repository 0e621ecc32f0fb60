# Layout of the pulse gate and the ring core

Both cells are drawn by one klayout.db script, `layout/draw.py`, from the kit's PCells (library SG13_dev) and hand-placed wires. Every device size sits in the `SIZES` table at the top of the script, so a device resized by a few percent needs only the script run again and the checks below. The ring core uses the one drawn pulse gate eight times, and draws the enable buffer and the injector in a strip between the two rows of gates.

## Pulse gate

The NMOS row stands on the vss rail at the bottom, and the PMOS row hangs from the vdd rail, which carries a single long ntap1. Between the rows runs a channel of Metal3 tracks at a 0.42 um pitch. Gate contacts sit at the edges of the channel, and drains and gate contacts reach their tracks on Metal2 risers. The input devices' drains (MNIN, MNINJ) and the PMOS drains on x (MPRST, MPH) face each other across the channel in one column, so Vcrit is one riser and one track. The PMOS gates on x (MPK, MPE, MPO2) take their poly straight across the channel from the NMOS gates below, which leaves x with short stubs to three gate contacts and nothing running alongside its track. In the extracted netlist x carries 4.6 fF of wiring capacitance in all.

The rppd (0.9 um by 13 um) lies across the top of the cell, with its rl end on the left, nearest MPRST. The MIM capacitors sit above the devices, between Metal5 and TopMetal1. XCR covers the left part of the NMOS row and takes r on a Metal5 island above its plate. XCO sits at the right, next to the out track. Both bottom plates go down to the vss rail through via stacks. The ptaps under the vss rail keep every N+ area within 20 um of a tie, also in the ring core.

in and out run on one Metal3 level over the NMOS row to the left and right cell edges, so gates placed side by side chain without a wire. en and inj end on Metal3 pads, which the ring core reaches from above on Metal4.

| Port | Layer | Where (um, cell origin at the lower left) |
|---|---|---|
| in | Metal3 | left edge, y 3.1 |
| out | Metal3 | right edge, y 3.1 |
| en | Metal3 | pad at (0.55, 3.83) |
| inj | Metal3 | pad at (6.73, 3.83) |
| vss | Metal1 | rail, y 0 to 0.78 |
| vdd | Metal1 | rail, y 8.5 to 9.28 |

XCO is 1.15 um by 1.14 um, since a 1.14 um square would stay under the kit's smallest MIM of 1.30 um2 (MIM.f). Every device is drawn with the schematic's W and L. The wide devices are drawn with several fingers (MNF 4, MNG 2, MNR 2, MPO1 4, MPO2 4), and the match merges the fingers, so the schematics keep one device each and have no `ng`.

## Ring core

The top row holds stages 0 to 3 from left to right, and the bottom row stages 7, 6, 5 and 4, each gate turned by 180 degrees. Stage k + 4 is then the point reflection of stage k about the centre of the ring core, and stages 0 to 3 and 4 to 7 see the same gradients. Both rows turn their vss rails toward the middle strip and their resistors to the outer edges.

| Cell | Size (um) | Placement in ring_core (um) |
|---|---|---|
| pulse_gate | 15.30 x 11.0 frame (166 um2 drawn) | top row frames at x = 2.0 + 15.3 k, y = 18.4, k = 0 to 3, unrotated; bottom row frames at the same x, y = 0, turned by 180 degrees |
| enable_buffer | 5.66 x 7.64 | origin at (3.0, 10.22) |
| injector | 20.94 x 7.64 | mirrored in x, its NOR output at the centre (32.6, 14.7) |
| ring_core | 65.2 x 29.4 frame (1888 um2 drawn) | |

The middle strip shares the bottom row's vss rail and has a vdd rail of its own. Metal2 straps at both ends of the ring core join the three vdd rails and the two vss rails. The ring closes at the ends on Metal4 (s7 on the left, s3 on the right), and the other stages abut.

The buffered enable runs on a Metal5 bus above the centre, with Metal4 drops to the eight feet. The injector takes en_buf from the far end of the bus, after the last foot. The injector's output rises to Metal5 at the centre of the ring core and runs from there to stages 0 and 4 on routes that are point reflections of each other, 31.4 um each. The other six stages tie inj to their own vss rail.

Labels in ring_core mark the ports en, s7, vdd and vss and the ring nets s0 to s6.

## Rebuilding

    make layout                    # build/gds/pulse_gate.gds and build/gds/ring_core.gds
    signoff run signoff/pulse_gate.toml --only drc,lvs
    signoff run signoff/ring_core.toml --only drc,lvs
    python3 -m braidmon.layout_rules all build/gds/ring_core.gds --cell ring_core
    make layout-plot               # doc/plots/ring_core_layout.png, committed

`signoff extract signoff/pulse_gate.toml pulse_gate` gives the extracted netlist in seconds, which is the quickest check after a change. The separation bench needs the injector and the enable buffer, which are drawn only inside ring_core, so signoff/pulse_gate.toml includes their schematics through `[spice] include`.

| Check | pulse_gate | ring_core |
|---|---|---|
| KLayout DRC (kit deck and its extra rules) | 0 errors | 0 errors |
| LVS | match | match |
| own LU.b and wide-line checks | 0 violations | 0 violations |

The figures below come from the CI run of commit 2b41e10 (`bash .ci/run` on a clean clone), with the final 3.8 kohm lag resistor. `signoff run signoff/pulse_gate.toml` and `signoff run signoff/ring_core.toml` both sign off there.

| Corner | Slope at D = S/4, extracted gate | Isolated delay (ps) |
|---|---|---|
| tt | -0.566 | 93.8 |
| ss_hot | -0.483 | 169.9 |
| ss_cold | -0.515 | 176.4 |
| ff_cold | -0.556 | 62.2 |

The extracted ring keeps two pulses after every enable at all four corners, with every spacing between 0.49995 and 0.50009 and the longest settling at 3.53 ns (ss_cold). The drawn ring core measures 1939.6 um2 in that run.

## Failures met

### NBL.a at the vdd ties

The first vdd rail had four ntap1 ties 1 um wide. The deck derives an nBuLay from every NWell (shrunk by 1.5 um and grown by 0.5 um) and joins it to the drawn one. Each tie's nBuLay met the derived strip only along a 0.26 um band, which left a neck 0.9 um wide against NBL.a's 1.0 um. One tie along the whole rail merges with the derived strip into a single wide shape.

### pSD.b between the PMOS

Every PMOS PCell brings its own pSD, 0.18 um beyond its Activ. At 0.4 um between devices the pSD gaps were 0.04 um, under pSD.b's 0.31 um. One pSD rectangle now covers the whole PMOS row.

### M1.d and M2.d on short wires

MPE is 0.43 um wide, and its drain strip with the via pad came to less than the 0.09 um2 of M1.d. The Metal1 at every drain via now reaches 0.40 um into the device. Two Metal2 risers of one track pitch (in and MPO1's gate) had 0.142 um2 against M2.d's 0.144 um2, so every wire is now at least 0.72 um long.

### MIM.f on the output capacitor

XCO at 1.14 um by 1.14 um is 1.2996 um2, under the 1.30 um2 of MIM.f. It is now 1.15 um wide in the layout and in the schematic.

### Slope row not measured

With the injector and the enable buffer listed as cells with `layout = ""`, signoff ran the separation bench but reported the slope row as not measured, since a cell in its deck had no layout. Their schematics are now included as plain SPICE, so the bench runs on the extracted gate and the row is judged.

### Vcrit loaded by its neighbours

In the first layout x had 7.4 fF of wiring in the extracted netlist. Its track ran between the r and e tracks over 7 um, the xb and e risers stood 0.51 um from the x risers over the whole channel, and the TopMetal1 of XCR lay over the x riser. The extracted gate then took 311 ps from input to output at ss_hot against 174 ps on the schematic, and the repulsive region all but vanished there (D fell to 330 ps by a separation of 1 ns and stayed flat). The sweep's last pair also ran past the end of the 5.5 ns record, so s_pair failed and voided the runs at ss_hot and ss_cold. Scratch ngspice runs of that extracted netlist at ss_hot gave the share of each coupling.

| Extracted gate at ss_hot | Isolated delay (ps) |
|---|---|
| as extracted | 311 |
| without the caps of rl | 283 |
| without the r to x coupling | 233 |
| without the caps of x | 143 |
| without any wiring caps | 122 |

x now has a track level of its own, in and out moved over the NMOS row, the PMOS gates on x take poly from the NMOS, and r lands on XCR above its plate, away from the x riser. That took x down to 4.6 fF and the ss_hot delay to 186 ps, and the slope row is met at all four corners.

### Script errors that passed

`klayout -zz -r` exits with status 0 after `sys.exit("message")`. A missing PCell library then gave no GDS and no error. The script raises an exception instead, which KLayout turns into status 1.

### One pulse left at ss_cold

In the enable bench at ss_cold both injected stages fire together, and both pulses survive the first lap. Stages 0 and 4 then take up to 344 ps and 316 ps on the next pulses, against about 165 ps at the other stages, and the third pulse from s7 reaches stage 0 only 0.48 ns after its last firing and is rejected. Stage 0 is the one whose input s7 also carries the tap buffer and the Metal4 route at the left end of the ring (4.9 fF of wiring on s3 and s7, 3.9 fF on the other ring nets). A scratch run of the same extracted ring without any wiring capacitance on s0 to s7 lost both pulses on the first lap instead, since the bare ring stages take about 136 ps and the pair comes back to stages 0 and 4 before S_r. The ring at ss_cold therefore fails with more load and with less, which points at the margins of the gate (region_margin 1.05) rather than at one route. The separation bench also loads its gate more than a ring stage is loaded, so its first_lap_margin (1.58 at ss_cold) is higher than the ring shows. This was the first layout with the 7 kohm lag resistor. The resistor is now 3.8 kohm, drawn 0.9 um wide and 13 um long so that its heads and their routes stay where they were (a 7 um long resistor moved the rl head onto another net and LVS failed). The ring then keeps both pulses at ss_cold, as recorded in doc/notes/ring.md. The bench's route estimates between abutting gates were removed as well, as they counted the wiring twice on the extracted gates.
