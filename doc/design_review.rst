Design review findings
======================

The findings below came from two readings of the plan against the specification, made by
reading and calculation, without circuit simulation. The table keeps every finding
that held, with the fix taken and the bench, test or run that covers it. R1 to R13 are from
the first reading, S1 and S2 from the second, C1 to C7 from a reading of the first cut's
netlists, benches and records with the benches rerun, D1 to D6 from a reading of the
drawn ring's start-up and sign-off records, and D7 from runs of the impulse bench with the
dip moved and lengthened. Figures quoted here come from
``signoff run signoff/braidmon.toml`` in the CI run of commit 1f912c3 unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ring dies on its first lap. Gates that never fired run at D∞, so stage 4 sees
       pulse A again after D0 + 3 D∞, which can fall below the rejection edge S_r
       (pulses = 0 in the plan's example at tt).
     - serious
     - Project rule D0 + 3 D∞ ≥ 1.2 S_r at every corner and crossing.
     - ``separation.first_lap_margin`` was the first row for it. It did not predict
       start-up: the extracted ring lost a pulse at ss_cold with a margin of 1.58, through
       delays that grow from pass to pass at the injected stages (doc/notes/ring.md), and
       it was replaced by ``startup_slope`` and the yield row ``startup_yield`` (D2, D4).
       ``enable.pulses`` and ``ring.pulses`` read 2 after every enable and in every sample
       of the typical corner.
   * - R2
     - The stable point D = S/4 sits past the end of the repulsive region, so the slope
       row fails and the point moves across the kink between corners.
     - serious
     - Project rule S_2 ≥ 1.25 S*, where S_2 is the smallest separation above S* at
       which the slope is shallower than -0.15.
     - ``separation.region_margin`` (project row ``region_margin``, 1.08 to 1.10 on the
       extracted gate, unmet and listed in signoff/pending with fourteen attempts in
       doc/notes/ring.md) and the locked
       ``slope`` row (-0.48 to -0.57 on the extracted gate).
   * - R3
     - The counter cleared on the edge that detected the synchronised window, so one edge
       was lost and the code read N - 1.
     - serious
     - The counter is cleared by a request and acknowledge pair before the window opens,
       and counts every ctr_clk edge at which the synchronised window is high.
     - The ``logic`` bench (benches/logic.sv around the ring model, ``logic.failures``):
       counter clock periods of 4.0, 6.4 and 9.6 ns and N = 16.1, 16.5, 16.9 (256.1,
       256.5, 256.9 in the long window) at 24 phases each, and ``macro.code_error`` at
       every corner.
   * - R4
     - en reaches the ring with 200 to 400 ps edges, so an injector fired from en's
       midpoint meets feet that are only partly on and may leave 0 or 1 pulses.
     - serious
     - ring_core buffers en locally and the injector is triggered from the far end of the
       buffered net through eleven inverters. The first cut's buffer turned the feet fully
       on before the pulse. Since D2 the buffer ramps en_buf over a few laps on purpose and
       the pulse comes at 0.6 to 0.9 VDD on the ramp, strong enough to fire the injected
       gates.
     - ``enable`` bench: ring A driven by a kit cell with its route, ring B by a 1 ns edge,
       2 pulses after every enable at every corner, and the project row
       ``feet_at_injection`` (0.6 to 0.9 of VDD).
   * - R5
     - idd_ma left out the counter, which draws nothing under d_cosim.
     - serious
     - The co-simulated counter writes a VCD in the macro run's folder, and the macro
       post adds OpenSTA's report_power on the synthesised counter with that activity.
     - ``macro.idd_ma`` with its parts ``idd_ring_ma`` and ``idd_counter_ma``, and
       ``tests/test_power.py`` (a missing VCD or netlist fails).
   * - R6
     - One delay table for all eight model gates makes every model instance identical, so
       the code spread reads near zero.
     - serious
     - A spread bench measures eight gates in one deck under mismatch and feeds per-gate
       delays to the model with the counter RTL.
     - ``spread.code_256`` over 30 fixed seeds (locked ``code_spread``), and
       ``model.code_256`` at every corner (0.44 % at tt). A first grid with the drivers at 4.1 isolated
       delays spread their own pulses and left rejected points in 26 of 30 samples, and the
       drivers now sit on the flat side of their curve (doc/notes/model.md).
   * - R7
     - A 30-sample sigma spreads by about 13 %, so a true 1.06 % fails 1.2 % with 14 %
       probability.
     - serious
     - The design target is a true period sigma of 0.9 % or less.
     - ``ring.period_ns`` over 30 fixed seeds (locked ``period_sigma``) on the extracted
       ring, and ``make matching``: 300 samples of the extracted ring at tt gave 0.379 %
       (95 % interval 0.351 to 0.412 %), recorded in doc/corners.md.
   * - R8
     - A long-channel reset chain erodes the process ratio below 1.2.
     - serious
     - Every device in the gate is at the minimum length of 0.13 um. The only resistor is
       the 3.8 kohm lag on the reset pull-up's gate, some 10 ps of the reset timing, so
       the paths scale with the core transistors.
     - ``process_ratio`` goal from ``ring.period_ns`` at ss and ff, 1.2 V and 27 C (1.60).
       The separation bench at ss and ff, 1.2 V and 27 C (``signoff sim
       signoff/braidmon.toml separation --corner ss_hot,ff_cold --at vdd=1.2 --at temp=27``)
       gives 1.47 for the forward delay D∞ and 1.57 for the recovery edge S_r.
   * - R9
     - The extracted gate behind the slope row had no DRC or LVS.
     - minor
     - pulse_gate has its own configuration of kind analog with the slope row, and the
       same drawn cell is placed eight times in ring_core.
     - signoff/pulse_gate.toml (drc, lvs, pex and the slope row) and
       signoff/ring_core.toml, and the planted fault ``layout_lag_via`` (a via left out
       of the lag resistor's head), which LVS catches.
   * - R10
     - Passives against transistors (ss with bcs, ff with wcs) was missing from the
       crossings.
     - minor
     - Added to the crossing runs.
     - ``make crossings`` (crossings/crossings.toml), recorded in doc/corners.md.
   * - R11
     - A dead ring hangs the conversion or returns a stale code.
     - minor
     - The reference side waits for the window to be seen high and then low, and gives
       up after 8 reference cycles with stall set, code 0, ring_en low and done high.
     - ``logic`` bench cases with the model ring stopped mid-window, stopped before the
       window and never started, in both windows, each followed by a good conversion.
   * - R12
     - The model ignored the tap load on stage 7.
     - minor
     - The model bench sweeps a second table with stage 7 loaded by the tap buffer and
       prescaler, and the model's stage 7 reads it.
     - ``model.period_error_pct`` at every corner (locked ``model_agreement``). The
       per-stage delays of the extracted ring show that stage 0, behind the tap-loaded s7
       and the longest route, is 5 to 25 ps slower than the rest, which no table holds.
       That is most of the 1.6 % error at ss_cold (doc/notes/model.md). The planted fault
       ``injection_device_narrow`` (MNINJ drawn 0.7 um wide) moves the table and not the
       ring, and the row fails at tt and ff_cold.
   * - R13
     - The two pulses' offsets after an impulse differ for hundreds of passages at steep
       slopes.
     - minor
     - The impulse bench skips 20 laps after the impulse before it measures, and hits both
       rings halfway between stage 2's input and output edges, so the phase is the same at
       every corner. Each pulse's line is fitted to its edges from 20 ns up to the impulse,
       after the start-up has settled, and the extractor fails when the two halves of that
       window disagree by more than a tenth of the one-pulse offset. A fit over the last 20
       laps had reached back into the start-up at the ss corners and read 0.83 at ss_cold.
     - ``impulse.ratio`` at every corner, ``tests/test_impulse.py`` (a ring still settling
       in the fit window fails, and passes with a later window).
   * - S1
     - With pulses that share nothing, the mean of the two pulses' offsets is 0.5 of the
       one-pulse offset, so the impulse row could not tell a sharing ring from one that
       does not share.
     - serious
     - The two-pulse offset is the larger of the two pulses' offsets, measured a fixed
       number of laps after the impulse.
     - ``tests/test_impulse.py`` (one pulse displaced by 10 ps, the other by 0, in both
       orders, gives a ratio of 1.0), ``impulse.ratio``.
   * - S2
     - The start, done and stall handshake allowed a stale code to be read, a held start
       to convert twice, and a stall without done.
     - serious
     - start acts on its rising edge, start and wsel are held three clk_ref cycles, done
       falls within those three cycles and rises again on completion or stall.
     - ``logic`` bench handshake cases (stale code held with done, held start, done after
       stall) and the reset test (``logic.unknown_outputs``).
   * - C1
     - The stable point sits at the knee of the delay-separation curve (S_2/S* of 1.04 to
       1.10), so extra forward delay from extraction moves it onto the flat part and the
       slope row fails.
     - serious
     - The reset pull-up's gate follows the reset node through 3.8 kohm of rppd, so the
       fight at Vcrit outlasts the opening of the input path and the curve falls more
       gently. Fourteen attempts are recorded in doc/notes/ring.md. No gate of this family
       within 16 transistors met the region margin together with the first-lap margin of
       the time, so region_margin stays listed.
     - ``separation.slope`` and ``separation.region_margin`` at every corner, on the
       extracted gate in signoff/pulse_gate.toml and signoff/braidmon.toml.
   * - C2
     - The spacing rows read 0.5000 whatever the slope, because the injection is
       symmetric and the schematic ring has no mismatch.
     - serious
     - Project row ``spacing_decay``: the pulse separation error at stage 3, three laps
       after the supply impulse, over the first error it left, at most 0.1. A gate with the
       reset ramp cut short (slope -0.006 at tt) gave 0.90 in a scratch run of the impulse
       bench, while the impulse ratio of that ring, 0.63, still met its row.
     - ``impulse.spacing_decay`` at every corner, ``tests/test_impulse.py``.
   * - C3
     - The prescaler bench fed 50 ps pulses every 250 ps, while the ring's tap is low for
       only about 110 ps at ff_cold, and the TSPC stages evaluate in the low phase.
     - serious
     - The bench runs the ring with its tap buffer and prescaler, and then drives the tap
       buffer with pulses of the ring's own high phase, through a copy of the gate's output
       stage, on a period that shrinks pulse by pulse, and finds the shortest tap_clk low
       phase that still divides by 16. A pulse gate as the driver, tried first, dropped
       pulses only some 10 % below the ring's spacing, before the prescaler failed.
     - Project rows ``prescaler_ratio`` and ``prescaler_low_phase`` (ring low phase over
       the shortest dividing one, at least 1.2), ``tests/test_prescaler.py``.
   * - C4
     - The separation table sat 5 to 6 % under the ring, because the gate under test was
       driven by a plain inverter and its foot by a bench source.
     - serious
     - The gate under test takes its pair from two pulse gates that each fire once, and its
       en through the kit cell and the ring's own enable buffer. This alone moved the
       stable point onto the flat part (slope -0.107 to -0.147), which C1's fix mends.
     - ``separation`` bench, D* against the ring's T/8 at tt (110.6 against 112.3 ps in
       scratch runs of both benches).
   * - C5
     - The macro bench loaded the prescaler output with one buffer input, and the
       prescaler's route estimates were MIM devices inside a product cell.
     - minor
     - The route estimates are plain capacitors named as estimates, and the macro bench
       loads ctr_clk with 20 fF of route and the 15 counter flops' clock pins (42 fF).
     - ``macro`` bench.
   * - C6
     - The ss and ff period rows at 1.2 V and 27 C inherit wcs and bcs passives, which add
       about 3 % to the process ratio.
     - minor
     - Noted, the row is met either way. The ring's only resistor is now the 3.8 kohm lag,
       whose passives corner moves the ratio the same way.
     - ``process_ratio`` goal.
   * - C7
     - The datasheet's conversion paragraph gave a period and code that no run made.
     - minor
     - The paragraph gives the relation only, and the period and code stand once, in the
       characteristics table with the run named.
     - doc/datasheet.md.
   * - D1
     - The separation bench fired its two driver gates from a 120 ps source pulse through a
       2/1 um trigger, the drive that the model sweep had replaced. At ss_hot and ss_cold its
       D* sat 4.3 to 4.8 % above the ring's T/8, so the slope, S_r and both start-up figures
       came from a distorted curve.
     - serious
     - One include, benches/gate_drive.inc, holds the enable chain and the pulse-pair drive
       (200 ps source pulse, 4/2 um trigger) for the separation, model sweep, spread and
       model injection benches.
     - ``separation`` bench: D* 0.4 to 1.4 % under the ring's T/8 at the four corners
       (doc/notes/ring.md, weak driver at the slow corners), and the ``model`` and
       ``spread`` benches through the same include.
   * - D2
     - Under mismatch at ss_cold 10 of 30 rings kept one pulse after start-up, and a
       one-pulse ring reads about 60 % of its code with nothing to say so.
     - serious
     - Mismatch attribution (doc/notes/ring.md) named the stage that drives an injected
       stage, its reset devices, and the load on s7. The enable buffer now ramps the feet
       over a few laps with the injector firing part way up, stage 7 has no output
       capacitor (pulse_gate_tap), and the tap buffer's input is the smallest inverter.
     - Project row ``startup_yield`` (two pulses in every one of 30 samples at ss_cold,
       28 of 30, listed in signoff/pending) and ``make matching`` at the four corners (doc/corners.md, 94 of 100 at ss_cold, 30 of 30 at ss_hot and ff_cold, 300 of 300 at tt).
       Eight attempts are recorded in doc/notes/ring.md.
   * - D3
     - s7 carried the tap buffer input (3.2 fF) and the longest route of the core, no deck
       had the route from the s7 pin to the tap buffer, and stage 0 behind it was the
       slowest gate and the one that rejected in failing samples.
     - serious
     - A 3 fF route estimate from the s7 pin to the tap buffer in every deck that loads s7
       outside the core (ring, enable, model ring, model sweep, capture and the top
       schematic), the tap buffer's input at 0.15/0.3 um, and no output MIM on stage 7, so
       s7 carries about what the other ring nodes do. Balancing by a dummy tap on s3 was
       tried and lost yield (attempt 5).
     - ``ring``, ``enable`` and ``macro`` benches, and ``model.model_agreement`` with the
       stage 7 table measured on pulse_gate_tap with its tap and route.
   * - D4
     - first_lap_margin stood as out of reach although an earlier gate met it alone, and
       it read 1.58 to 1.61 at ss_cold, the corner that loses pulses, so it did not guard
       start-up.
     - serious
     - Replaced by ``startup_slope``, the chord of the delay-separation curve from the
       first-lap separation D0 + 3 D∞ to the stable point, at least -1, since a spacing
       error passes a gate with a gain of 1 + 2 x chord. Taken in the ring for each
       recorded sample at ss_cold, the chord at the worse injected stage was -1.19 to
       -1.57 in every failing sample and -0.95 to -1.19 in the passing ones, so -1 is a
       conservative limit.
     - Project row ``startup_slope`` (-0.79 to -0.87 at the four corners in `signoff sim signoff/braidmon.toml separation`) and the yield row of D2.
   * - D5
     - CI took 48 min 48 s on 8 cores, the configurations ran one after another, and the
       enable bench ran 212 ns at four corners in two configurations.
     - minor
     - ``make signoff`` runs the three configurations side by side with 12, 2 and 1 jobs,
       and the enable bench's on-times are 26 ns, enough for the 20 ns settling limit and
       its spacing window.
     - CI time (91 min 48 s for commit d865c6e), listed in signoff/pending while it is over 35 minutes.
   * - D6
     - A ring started with its pair 3/8 of a ring apart kept one pulse at every corner, and
       no figure stated the capture range.
     - minor
     - The capture bench delays one pulse of the settled ring by a switched load on s7
       during one passage and finds the largest displacement from which the ring returns
       to two pulses half a ring apart.
     - ``make capture`` (capture/capture.toml), datasheet section on start-up (84, 128, 112 and 55 ps at tt, ss_hot, ss_cold and ff_cold).
   * - D7
     - The impulse bottoms where stage 2 barely responds; ff_cold forms no ratio.
     - minor
     - Datasheet names impulse and timing, with ratios at other timings and lengths
       (0.701 at ff_cold).
     - Scratch impulse runs at 8b09c01; signoff/pending.
