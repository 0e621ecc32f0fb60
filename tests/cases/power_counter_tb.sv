`timescale 1ps/1ps

// Short conversion of the co-simulation wrapper in Icarus alone, for the power step
module power_counter_tb;

    logic clk_ref = 0;
    logic rst_n = 0;
    logic start = 0;
    logic ring = 0;
    logic ring_en;
    logic [13:0] outputs;

    // 100 MHz reference and a 6.4 ns counter clock that runs only while the ring is enabled
    always #5000 clk_ref = ~clk_ref;
    always #3200 ring = ~ring;

    assign ring_en = outputs[13];

    braidmon_counter_cosim wrapper (
        .inputs ({clk_ref, rst_n, start, 1'b0, ring & ring_en}),
        .outputs(outputs)
    );

    initial begin
        #25000 rst_n = 1;
        #26000 start = 1;
        #60000 start = 0;
        #339000 $finish;
    end

endmodule
