// Real-number model of the braidmon ring, its tap and divider, around the counter RTL.
// Each gate fires a delay D(S) after a pulse arrives, where S is the time since the
// previous pulse arrived at the same gate and D(S) is interpolated in a table measured
// on the transistor gate. A gate with no pulse since enable uses its isolated delay.
// The enable injects one pulse into stages 0 and 4, and stage 7 drives the tap.

`timescale 1ps/1fs

module braidmon_gate #(
    parameter int STAGE = 0
) (
    input  logic enable,
    input  logic arrive,
    input  logic inject,
    output logic fire
);

    // Table
    real separation_ps[$];
    real delay_ps[$];
    real isolated_ps;
    real injected_ps;

    // State
    realtime last_arrival;
    bit      seen_pulse;
    int      generation;
    int      outside;
    real     jitter_ps;
    int      seed;

    initial fire = 1'b0;

    function automatic string next_word(int fd, string path, string what);
        string word;
        if ($fscanf(fd, "%s", word) != 1)
            $fatal(1, "table %s: missing %s", path, what);
        return word;
    endfunction

    // $sscanf takes "1O0" as 1, so every character is checked first
    function automatic bit is_number(string word);
        byte c;
        for (int k = 0; k < word.len(); k++) begin
            c = word[k];
            if (!((c >= "0" && c <= "9") || c == "." || c == "e" || c == "E" || c == "+" || c == "-"))
                return 1'b0;
        end
        return word.len() > 0;
    endfunction

    function automatic real to_number(string path, string what, string word);
        real value;
        if (!is_number(word) || $sscanf(word, "%f", value) != 1)
            $fatal(1, "table %s: %s is '%s', not a number", path, what, word);
        return value;
    endfunction

    function automatic real next_number(int fd, string path, string what);
        string word;
        real value;
        word = next_word(fd, path, what);
        value = to_number(path, what, word);
        if (!(value > 0.0 && value < 1.0e6))
            $fatal(1, "table %s: %s is %s, outside 0 to 1e6 ps", path, what, word);
        return value;
    endfunction

    task automatic expect_word(int fd, string path, string expected);
        string word;
        word = next_word(fd, path, expected);
        if (word != expected)
            $fatal(1, "table %s: found '%s' where '%s' belongs", path, word, expected);
    endtask

    task automatic load_table(string path);
        int  fd;
        int  code;
        real s;
        real d;
        string word;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "stage %0d: cannot open table %s", STAGE, path);

        expect_word(fd, path, "isolated_ps");
        isolated_ps = next_number(fd, path, "isolated_ps");
        expect_word(fd, path, "injected_ps");
        injected_ps = next_number(fd, path, "injected_ps");
        expect_word(fd, path, "separation_ps");
        expect_word(fd, path, "delay_ps");

        // pairs until the end of the file
        forever begin
            code = $fscanf(fd, "%s", word);
            if (code != 1)
                break;
            s = to_number(path, "separation_ps", word);
            if (!(s > 0.0 && s < 1.0e6))
                $fatal(1, "table %s: separation_ps is %s, outside 0 to 1e6 ps", path, word);
            d = next_number(fd, path, "delay_ps");
            if (separation_ps.size() > 0 && !(s > separation_ps[$]))
                $fatal(1, "table %s: separation %f ps does not increase", path, s);
            separation_ps.push_back(s);
            delay_ps.push_back(d);
        end
        $fclose(fd);

        if (separation_ps.size() < 2)
            $fatal(1, "table %s: %0d points, need at least 2", path, separation_ps.size());
    endtask

    // Linear interpolation, held at the end values outside the table
    function automatic real lookup(real s);
        int k;
        if (s <= separation_ps[0]) begin
            if (s < separation_ps[0] && outside++ == 0)
                $display("note: stage %0d met a separation of %.1f ps, below its table", STAGE, s);
            return delay_ps[0];
        end
        if (s >= separation_ps[$])
            return delay_ps[$];
        for (k = 1; separation_ps[k] < s; k++)
            ;
        return delay_ps[k - 1] + (delay_ps[k] - delay_ps[k - 1]) * (s - separation_ps[k - 1])
               / (separation_ps[k] - separation_ps[k - 1]);
    endfunction

    function automatic real noise_ps();
        if (jitter_ps == 0.0)
            return 0.0;
        return jitter_ps * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic launch(real delay, int owner);
        #(delay);
        if (owner == generation && enable)
            fire = ~fire;
    endtask

    initial begin
        string path;
        int    base_seed;

        if (!$value$plusargs($sformatf("table%0d=%%s", STAGE), path))
            $fatal(1, "stage %0d: no +table%0d= given", STAGE, STAGE);
        load_table(path);

        jitter_ps = 0.0;
        if ($value$plusargs("jitter_ps=%f", jitter_ps) && !(jitter_ps >= 0.0))
            $fatal(1, "jitter_ps must not be negative");
        base_seed = 1;
        void'($value$plusargs("seed=%d", base_seed));
        seed = base_seed * 16 + STAGE;
    end

    // Pulse on in
    always @(arrive) begin
        real delay;
        if (enable) begin
            if (seen_pulse)
                delay = lookup($realtime - last_arrival);
            else
                delay = isolated_ps;
            last_arrival = $realtime;
            seen_pulse = 1'b1;
            fork
                launch(delay + noise_ps(), generation);
            join_none
        end
    end

    // Pulse from the injector, on inj
    always @(inject) begin
        if (enable) begin
            last_arrival = $realtime;
            seen_pulse = 1'b1;
            fork
                launch(injected_ps + noise_ps(), generation);
            join_none
        end
    end

    // Disabled feet: pending pulses die and the gate forgets its history
    always @(negedge enable) begin
        generation++;
        seen_pulse = 1'b0;
    end

endmodule


module braidmon_ring_model (
    input  logic enable,
    output logic s7
);

    wire  [7:0] stage;
    logic       inject;
    real        lead_ps;

    initial begin
        inject  = 1'b0;
        lead_ps = 300.0;
        void'($value$plusargs("lead_ps=%f", lead_ps));
    end

    // Injector, one pulse per enable
    always @(posedge enable) begin
        #(lead_ps);
        if (enable)
            inject = ~inject;
    end

    for (genvar k = 0; k < 8; k++) begin : gate
        localparam int PREVIOUS = (k + 7) % 8;
        localparam bit INJECTED = (k == 0 || k == 4);

        braidmon_gate #(.STAGE(k)) u_gate (
            .enable(enable),
            .arrive(stage[PREVIOUS]),
            .inject(INJECTED ? inject : 1'b0),
            .fire  (stage[k])
        );
    end

    assign s7 = stage[7];

endmodule


module braidmon_model_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       wsel = 1'b1;
    logic       ctr_clk = 1'b0;
    logic       ring_en;
    logic [9:0] code;
    logic       done;
    logic       overflow;
    logic       stall;
    logic       s7;
    logic       s7_last = 1'b0;
    logic       free_run = 1'b0;
    logic       enable;

    int         record;
    int         taps = 0;
    real        run_ns;

    braidmon_ring_model u_ring (
        .enable(enable),
        .s7    (s7)
    );

    braidmon_counter u_counter (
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

    assign enable = free_run | ring_en;

    // 100 MHz reference
    always #5000 clk_ref = ~clk_ref;

    // Tap and divide by 16
    always @(s7) begin
        if (s7 !== s7_last) begin
            s7_last = s7;
            taps++;
            if (taps % 8 == 0)
                ctr_clk = ~ctr_clk;
            if (record != 0)
                $fwrite(record, "%.4f\n", $realtime);
        end
    end

    initial begin
        string path;

        record = 0;
        if ($value$plusargs("record=%s", path)) begin
            record = $fopen(path, "w");
            if (record == 0)
                $fatal(1, "cannot write record %s", path);
        end

        // free-running ring with no counter
        if ($value$plusargs("run_ns=%f", run_ns)) begin
            #1000 free_run = 1'b1;
            #(run_ns * 1000.0);
            if (record != 0)
                $fclose(record);
            $display("taps = %0d", taps);
            $finish;
        end

        // one 256-cycle conversion, inputs away from the clk_ref edges
        #22000 rst_n = 1'b1;
        #28000 start = 1'b1;
        #60000 start = 1'b0;
        fork
            wait (done);
            #10000000 $fatal(1, "no done within 10 us");
        join_any
        if (stall)
            $fatal(1, "counter stalled");
        if (overflow)
            $fatal(1, "counter overflowed");
        if (record != 0)
            $fclose(record);
        $display("code = %0d", code);
        $display("taps = %0d", taps);
        $finish;
    end

endmodule
