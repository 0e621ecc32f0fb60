// Gated counter for the braidmon ring. A conversion turns the ring on, clears
// the counter through a request/acknowledge pair, and then opens a window of
// 16 or 256 clk_ref cycles. We count every ctr_clk edge at which the window,
// synchronised into the ctr_clk domain, is high. The closed window is then
// synchronised back, and the count is captured with done, or we give up with
// stall when the ring does not answer.

module braidmon_counter (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       wsel,
    input  logic       ctr_clk,
    output logic       ring_en,
    output logic [9:0] code,
    output logic       done,
    output logic       overflow,
    output logic       stall
);

    localparam int TIMEOUT_CYCLES = 8;

    typedef enum logic [2:0] {
        IDLE,
        CLEARING,
        RELEASING,
        COUNTING,
        DRAINING
    } state_t;

    // Reference reset, asserted asynchronously, released on clk_ref
    logic [1:0] reset_pipe;
    logic       ref_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign ref_rst_n = reset_pipe[1];

    // Counter domain
    logic       clear_req;
    logic       window;
    logic [1:0] clear_pipe;
    logic [1:0] window_pipe;
    logic [9:0] count;
    logic       count_over;
    logic       clear_sync;
    logic       window_sync;

    assign clear_sync  = clear_pipe[1];
    assign window_sync = window_pipe[1];

    // ctr_clk runs only while ring_en is high, so the counter cannot be
    // cleared after a conversion or while the ring is off. We clear it before
    // the window with clear_req, which the reference side holds until
    // clear_sync is seen high and drops again, and the window opens only once
    // clear_sync is seen low. The clear is then over before window_sync can
    // rise, and the edge that first sees the window is counted.
    always_ff @(posedge ctr_clk or negedge rst_n) begin
        if (!rst_n) begin
            clear_pipe  <= '0;
            window_pipe <= '0;
            count       <= '0;
            count_over  <= 1'b0;
        end else begin
            clear_pipe  <= {clear_pipe[0], clear_req};
            window_pipe <= {window_pipe[0], window};

            if (clear_sync) begin
                count      <= '0;
                count_over <= 1'b0;
            end else if (window_sync) begin
                if (count == 10'd1023)
                    count_over <= 1'b1;
                else
                    count <= count + 10'd1;
            end
        end
    end

    // Reference domain synchronisers
    logic [1:0] start_pipe;
    logic [1:0] wsel_pipe;
    logic [1:0] clear_back_pipe;
    logic [1:0] window_back_pipe;
    logic       start_last;
    logic       start_rise;
    logic       clear_seen;
    logic       window_seen;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            start_pipe       <= '0;
            wsel_pipe        <= '0;
            clear_back_pipe  <= '0;
            window_back_pipe <= '0;
            start_last       <= 1'b0;
        end else begin
            start_pipe       <= {start_pipe[0], start};
            wsel_pipe        <= {wsel_pipe[0], wsel};
            clear_back_pipe  <= {clear_back_pipe[0], clear_sync};
            window_back_pipe <= {window_back_pipe[0], window_sync};
            start_last       <= start_pipe[1];
        end
    end

    assign start_rise  = start_pipe[1] & ~start_last;
    assign clear_seen  = clear_back_pipe[1];
    assign window_seen = window_back_pipe[1];

    // Conversion control
    state_t     state;
    logic [8:0] timer;
    logic       wide;
    logic       window_was_high;
    logic       proceed;
    logic       give_up;
    logic [8:0] window_last;

    assign window_last = wide ? 9'd255 : 9'd15;

    always_comb begin
        case (state)
            CLEARING:  proceed = clear_seen;
            RELEASING: proceed = !clear_seen;
            DRAINING:  proceed = window_was_high && !window_seen;
            default:   proceed = 1'b0;
        endcase
    end

    assign give_up = (state == CLEARING || state == RELEASING || state == DRAINING)
                     && !proceed && timer == 9'(TIMEOUT_CYCLES - 1);

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state           <= IDLE;
            timer           <= '0;
            wide            <= 1'b0;
            clear_req       <= 1'b0;
            window          <= 1'b0;
            window_was_high <= 1'b0;
            ring_en         <= 1'b0;
            code            <= '0;
            done            <= 1'b0;
            overflow        <= 1'b0;
            stall           <= 1'b0;
        end else if (give_up) begin
            state     <= IDLE;
            timer     <= '0;
            clear_req <= 1'b0;
            window    <= 1'b0;
            ring_en   <= 1'b0;
            code      <= '0;
            overflow  <= 1'b0;
            stall     <= 1'b1;
            done      <= 1'b1;
        end else begin
            timer <= timer + 9'd1;

            case (state)
                IDLE: begin
                    timer <= '0;
                    if (start_rise) begin
                        state     <= CLEARING;
                        wide      <= wsel_pipe[1];
                        clear_req <= 1'b1;
                        ring_en   <= 1'b1;
                        done      <= 1'b0;
                    end
                end

                CLEARING: begin
                    if (proceed) begin
                        state     <= RELEASING;
                        timer     <= '0;
                        clear_req <= 1'b0;
                    end
                end

                RELEASING: begin
                    if (proceed) begin
                        state           <= COUNTING;
                        timer           <= '0;
                        window          <= 1'b1;
                        window_was_high <= 1'b0;
                    end
                end

                COUNTING: begin
                    if (window_seen)
                        window_was_high <= 1'b1;
                    if (timer == window_last) begin
                        state  <= DRAINING;
                        timer  <= '0;
                        window <= 1'b0;
                    end
                end

                DRAINING: begin
                    if (window_seen)
                        window_was_high <= 1'b1;
                    if (proceed) begin
                        state    <= IDLE;
                        ring_en  <= 1'b0;
                        code     <= count;
                        overflow <= count_over;
                        stall    <= 1'b0;
                        done     <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
