`timescale 1ps/1ps

// inputs[4:0] = {clk_ref, rst_n, start, wsel, ctr_clk}, outputs[13:0] = {ring_en, code[9:0], done, overflow, stall}, the first bit of each d_cosim vector being the MSB
module braidmon_counter_cosim (
    input  logic [4:0]  inputs,
    output logic [13:0] outputs
);

    braidmon_counter counter (
        .clk_ref (inputs[4]),
        .rst_n   (inputs[3]),
        .start   (inputs[2]),
        .wsel    (inputs[1]),
        .ctr_clk (inputs[0]),
        .ring_en (outputs[13]),
        .code    (outputs[12:3]),
        .done    (outputs[2]),
        .overflow(outputs[1]),
        .stall   (outputs[0])
    );

    // The counter draws no current in ngspice, so its switching activity is dumped into the
    // run folder for report_power. Only the counter's own scope is dumped.
    initial begin
        $dumpfile("counter.vcd");
        $dumpvars(0, counter);
    end

endmodule
