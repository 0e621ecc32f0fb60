`timescale 1ns/1fs

// Self-checking testbench of braidmon_counter around the real-number ring model.
// The ring's gates read flat delay tables, so ctr_clk runs at exactly 64 gate delays,
// the period given by +period_ns. One run holds one suite (+suite=sweep, overflow or
// cases), and every run starts with a reset from power-up.
module tb_braidmon_logic;

    localparam real REF_PERIOD = 10.0;
    localparam real RING_DELAY = 10.0;
    localparam real RING_REST  = 10.0;
    localparam int  PHASES     = 24;
    localparam int  DONE_LIMIT = 400;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       start   = 1'b0;
    logic       wsel    = 1'b0;
    logic       ctr_clk = 1'b0;
    logic       ring_en;
    logic [9:0] code;
    logic       done;
    logic       overflow;
    logic       stall;

    braidmon_counter dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .wsel    (wsel),
        .ctr_clk (ctr_clk),
        .ring_en (ring_en),
        .code    (code),
        .done    (done),
        .overflow(overflow),
        .stall   (stall)
    );

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    // Ring model and divide by 16
    // The bench stops the ring by taking its enable away, which also kills the pulses
    // in flight, as a dead foot would.
    real  run_period = 0.0;
    real  ring_phase = 0.0;
    real  ring_life  = 0.0;
    bit   ring_dead  = 1'b0;
    logic ring_alive = 1'b0;
    logic ring_enable;
    logic s7;
    int   taps = 0;

    assign ring_enable = ring_en & ring_alive;

    braidmon_ring_model ring (
        .enable(ring_enable),
        .s7    (s7)
    );

    always @(s7) begin
        taps++;
        if (taps % 8 == 0)
            ctr_clk = ~ctr_clk;
    end

    // The injection comes RING_DELAY plus ring_phase after ring_en rises. A ring_life
    // above zero stops the ring that long after the injection.
    always @(posedge ring_en) begin : ring_control
        ring.lead_ps = (RING_DELAY + ring_phase) * 1000.0;
        ring_alive = !ring_dead;
        if (!ring_dead && ring_life > 0.0) begin
            #(RING_DELAY + ring_phase + ring_life);
            ring_alive = 1'b0;
        end
    end

    // Rest time of ring_en
    realtime ring_fall = -1.0e6;
    int      short_rests = 0;

    always @(negedge ring_en) ring_fall = $realtime;

    always @(posedge ring_en)
        if ($realtime - ring_fall < RING_REST - 1.0e-6) begin
            short_rests++;
            $display("FAIL ring_en low for %.3f ns before rising at %.3f ns",
                     $realtime - ring_fall, $realtime);
        end

    // Unknown outputs, sampled on every falling clk_ref edge once reset has been applied
    bit monitor_on    = 1'b0;
    int unknown_seen  = 0;

    function automatic int unknown_bits();
        logic [13:0] all;
        int          n;
        all = {ring_en, code, done, overflow, stall};
        n = 0;
        for (int i = 0; i < 14; i++)
            if (all[i] !== 1'b0 && all[i] !== 1'b1)
                n++;
        return n;
    endfunction

    always @(negedge clk_ref)
        if (monitor_on && unknown_bits() != 0) begin
            if (unknown_seen == 0)
                $display("FAIL unknown output at %.3f ns", $realtime);
            unknown_seen++;
        end

    realtime done_rise = 0.0;

    always @(posedge done) done_rise = $realtime;

    // Bookkeeping
    int passed = 0;
    int failed = 0;
    int unknown_after_reset = 0;

    task automatic report(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // One conversion. Start and wsel are raised 1 ns after a clk_ref edge,
    // which leaves done the least time to fall.
    realtime    start_raised;
    bit         got_done;
    bit         done_fell;
    int         cycles;
    logic [9:0] result;
    logic       result_stall;
    logic       result_overflow;
    logic       result_ring_en;

    task automatic convert(input bit wide, input bit hold_start);
        realtime raised;
        @(posedge clk_ref);
        #1.0;
        wsel   = wide;
        start  = 1'b1;
        raised = $realtime;
        start_raised = raised;

        #(3 * REF_PERIOD - 1.0e-3);
        done_fell = (done === 1'b0);
        if (!hold_start)
            start = 1'b0;

        cycles = 3;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge clk_ref);
            #1.0;
            cycles++;
        end
        got_done        = (done === 1'b1);
        result          = code;
        result_stall    = stall;
        result_overflow = overflow;
        result_ring_en  = ring_en;

        if (!hold_start) begin
            wsel = 1'b0;
            repeat (4) @(posedge clk_ref);
        end
    endtask

    function automatic string outcome();
        return $sformatf("done %b (fell %b) after %0d cycles, code %0d, stall %b, overflow %b, ring_en %b",
                         got_done, done_fell, cycles, result, result_stall,
                         result_overflow, result_ring_en);
    endfunction

    function automatic bit finished_clean();
        return got_done && done_fell && result_ring_en === 1'b0;
    endfunction

    function automatic bit code_near(input real expected);
        real error;
        error = real'(result) - expected;
        return error < 1.0 && error > -1.0;
    endfunction

    function automatic real window_ns(input bit wide);
        return (wide ? 256.0 : 16.0) * REF_PERIOD;
    endfunction

    // The tables set the period for the whole run, so a case at another period is a bench error.
    task automatic use_ring(input real period, input real phase, input real life, input bit dead);
        if (period != run_period)
            $fatal(1, "case at %.4f ns in a run whose tables give %.4f ns", period, run_period);
        ring_phase = phase;
        ring_life  = life;
        ring_dead  = dead;
    endtask

    // Good conversion, code within one count of the window over the period
    task automatic good_case(input bit wide, input real period, input real phase, input string name);
        real expected;
        use_ring(period, phase, 0.0, 1'b0);
        expected = window_ns(wide) / period;
        convert(wide, 1'b0);
        report(finished_clean() && result_stall === 1'b0 && result_overflow === 1'b0
                   && code_near(expected),
               $sformatf("%s: window %0d, period %.4f ns, phase %.4f ns, expected %.3f, %s",
                         name, wide ? 256 : 16, period, phase, expected, outcome()));
    endtask

    task automatic sweep(input bit wide, input real period);
        for (int k = 0; k < PHASES; k++)
            good_case(wide, period, k * period / PHASES, "sweep");
    endtask

    // Dead ring, then a good conversion
    task automatic dead_case(input bit wide, input real life, input bit dead, input string name);
        use_ring(6.4, 0.0, life, dead);
        convert(wide, 1'b0);
        report(finished_clean() && result_stall === 1'b1 && result === 10'd0
                   && result_overflow === 1'b0,
               $sformatf("%s: window %0d, %s", name, wide ? 256 : 16, outcome()));
        good_case(wide, 6.4, 1.7, {name, ", next conversion"});
    endtask

    string suite;
    bit    wide_run;

    initial begin
        if (!$value$plusargs("period_ns=%f", run_period) || !(run_period > 0.0))
            $fatal(1, "no +period_ns= given");
        if (!$value$plusargs("suite=%s", suite))
            $fatal(1, "no +suite= given");
        wide_run = $test$plusargs("wide");

        // Reset from power-up
        #3.0;
        rst_n = 1'b0;
        #0.1;
        unknown_after_reset += unknown_bits();
        report(unknown_bits() == 0 && {ring_en, code, done, overflow, stall} === 14'd0,
               $sformatf("outputs right after reset asserted: ring_en %b code %b done %b overflow %b stall %b",
                         ring_en, code, done, overflow, stall));
        #22.0;
        rst_n = 1'b1;
        monitor_on = 1'b1;
        repeat (3) @(posedge clk_ref);
        #1.0;
        unknown_after_reset += unknown_bits();
        report(unknown_bits() == 0 && {ring_en, code, done, overflow, stall} === 14'd0,
               $sformatf("outputs after reset released: ring_en %b code %b done %b overflow %b stall %b",
                         ring_en, code, done, overflow, stall));

        if (suite == "sweep")
            sweep(wide_run, run_period);
        else if (suite == "overflow")
            overflow_cases();
        else if (suite == "cases")
            other_cases();
        else
            $fatal(1, "unknown suite %s", suite);

        // Whole-run monitors
        report(short_rests == 0, $sformatf("ring_en rest below %.0f ns %0d times", RING_REST, short_rests));
        report(unknown_seen == 0, $sformatf("unknown outputs seen on %0d clk_ref edges", unknown_seen));

        $display("unknown outputs after reset: %0d", unknown_after_reset);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Overflow, at a period that passes 1023 in the 256-cycle window
    task automatic overflow_cases();
        for (int k = 0; k < PHASES; k += 4) begin
            use_ring(run_period, k * run_period / PHASES, 0.0, 1'b0);
            convert(1'b1, 1'b0);
            report(finished_clean() && result === 10'd1023 && result_overflow === 1'b1
                       && result_stall === 1'b0,
                   $sformatf("overflow: period %.4f ns, phase %0d, %s", run_period, k, outcome()));
        end
    endtask

    // Dead and stopped rings, handshake and reset, at 6.4 ns
    real expected;

    task automatic other_cases();
        good_case(1'b0, 6.4, 0.0, "timing");
        $display("note: 16-cycle conversion at 6.4 ns, start to done %.1f ns",
                 done_rise - start_raised);
        good_case(1'b1, 6.4, 0.0, "timing");
        $display("note: 256-cycle conversion at 6.4 ns, start to done %.1f ns",
                 done_rise - start_raised);

        // Dead rings
        dead_case(1'b0, 0.0, 1'b1, "ring never started");
        dead_case(1'b1, 0.0, 1'b1, "ring never started");
        dead_case(1'b0, 60.0 + window_ns(1'b0) / 2, 1'b0, "ring stopped mid-window");
        dead_case(1'b1, 60.0 + window_ns(1'b1) / 2, 1'b0, "ring stopped mid-window");
        dead_case(1'b0, 5.0, 1'b0, "ring stopped before the window");
        dead_case(1'b0, 20.0, 1'b0, "ring stopped before the window");
        dead_case(1'b1, 40.0, 1'b0, "ring stopped before the window");

        // A window stopped twice in a row leaves stale synchroniser state
        use_ring(6.4, 0.0, 60.0 + window_ns(1'b0) / 2, 1'b0);
        convert(1'b0, 1'b0);
        dead_case(1'b0, 60.0 + window_ns(1'b0) / 2, 1'b0, "second stop mid-window");

        // The ring dies with clear_sync high, and then restarts 40 ns after
        // ring_en. The window must wait for the clear to finish.
        use_ring(6.4, 0.0, 35.0, 1'b0);
        convert(1'b0, 1'b0);
        report(finished_clean() && result_stall === 1'b1,
               $sformatf("ring stopped with the clear pending: %s", outcome()));
        good_case(1'b0, 6.4, 30.0, "late ring after a stall before the window");

        // Handshake: stale code 25 and done high, then a 256-cycle conversion
        good_case(1'b0, 6.4, 2.3, "handshake stale code");
        report(done === 1'b1 && code === 10'd25,
               $sformatf("handshake: code 25 held with done before the next start, done %b code %0d",
                         done, code));
        use_ring(6.4, 2.3, 0.0, 1'b0);
        expected = window_ns(1'b1) / 6.4;
        convert(1'b1, 1'b0);
        report(done_fell && got_done && code_near(expected) && result_stall === 1'b0,
               $sformatf("handshake: done falls within 3 cycles and the new code comes with done, expected %.1f, %s",
                         expected, outcome()));

        // Handshake: start held high over the end of the conversion
        use_ring(6.4, 4.1, 0.0, 1'b0);
        convert(1'b0, 1'b1);
        report(finished_clean() && code_near(25.0),
               $sformatf("handshake: start held high, first conversion, %s", outcome()));
        begin
            bit restarted;
            restarted = 1'b0;
            repeat (40) begin
                @(posedge clk_ref);
                #1.0;
                if (ring_en !== 1'b0 || done !== 1'b1)
                    restarted = 1'b1;
            end
            report(!restarted, "handshake: start held high started a second conversion");
        end
        start = 1'b0;
        wsel  = 1'b0;
        repeat (4) @(posedge clk_ref);

        // Handshake: done after a stall with start held
        use_ring(6.4, 0.0, 0.0, 1'b1);
        convert(1'b0, 1'b1);
        report(finished_clean() && result_stall === 1'b1 && result === 10'd0,
               $sformatf("handshake: done after a stall, %s", outcome()));
        start = 1'b0;
        repeat (4) @(posedge clk_ref);

        // Reset in the middle of a conversion
        use_ring(6.4, 0.0, 0.0, 1'b0);
        @(posedge clk_ref);
        #1.0;
        start = 1'b1;
        #150.0;
        rst_n = 1'b0;
        #0.1;
        unknown_after_reset += unknown_bits();
        report(unknown_bits() == 0 && {ring_en, code, done, overflow, stall} === 14'd0,
               $sformatf("outputs after reset in a conversion: ring_en %b code %b done %b overflow %b stall %b",
                         ring_en, code, done, overflow, stall));
        start = 1'b0;
        #30.0;
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        good_case(1'b0, 6.4, 0.0, "after reset in a conversion");
        good_case(1'b1, 6.4, 0.0, "after reset in a conversion");

    endtask

endmodule
