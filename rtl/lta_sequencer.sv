// ---------------------------------------------------------------------------
// lta_sequencer.sv    conversion sequencer of the loser-take-all macro
// ---------------------------------------------------------------------------

module lta_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       valid,
    input  logic [2:0] addr_q,
    output logic       ramp_reset,
    output logic       equalise,
    output logic       clear,
    output logic [2:0] address,
    output logic       ready,
    output logic       timeout,
    output logic       frame
);

    localparam logic [3:0] CLOCK_READ = 4'd2;
    localparam logic [3:0] CLOCK_RAMP = 4'd4;
    localparam logic [3:0] CLOCK_LAST = 4'd15;

    // FLUSHING runs clocks 0 to 2 of one more frame with the ramps in reset,
    // so the last conversion before enable fell is still reported.
    typedef enum logic [1:0] {
        STOPPED  = 2'd0,
        RUNNING  = 2'd1,
        FLUSHING = 2'd2
    } mode_t;

    mode_t      mode;
    mode_t      mode_next;
    logic [3:0] count;
    logic [3:0] count_next;
    logic       armed;
    logic       valid_meta;
    logic       valid_sync;

    logic       starting;
    logic       converting;
    logic       reading;
    logic       reporting;
    logic       ramps_start;
    logic       disarming;

    // Frame position
    always_comb begin
        mode_next  = mode;
        count_next = count + 4'd1;

        case (mode)
            STOPPED: begin
                count_next = '0;
                if (enable)
                    mode_next = RUNNING;
            end

            RUNNING: begin
                if (count == CLOCK_LAST) begin
                    count_next = '0;
                    if (!enable)
                        mode_next = FLUSHING;
                end
            end

            FLUSHING: begin
                if (count == CLOCK_READ) begin
                    count_next = '0;
                    if (enable)
                        mode_next = RUNNING;
                    else
                        mode_next = STOPPED;
                end
            end

            default: begin
                mode_next  = STOPPED;
                count_next = '0;
            end
        endcase
    end

    // Decode of the coming clock
    assign starting    = (mode_next == RUNNING) && (count_next == '0);
    assign converting  = (mode_next == RUNNING) && (count_next >= CLOCK_RAMP);
    assign reading     = (mode_next != STOPPED) && (count_next == CLOCK_READ);
    assign reporting   = reading && armed;
    assign ramps_start = (mode_next == RUNNING) && (count_next == CLOCK_RAMP);
    assign disarming   = (mode == FLUSHING) && (mode_next != FLUSHING);

    // State and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode       <= STOPPED;
            count      <= '0;
            armed      <= 1'b0;
            valid_meta <= 1'b0;
            valid_sync <= 1'b0;
            ramp_reset <= 1'b1;
            equalise   <= 1'b0;
            clear      <= 1'b1;
            address    <= '0;
            ready      <= 1'b0;
            timeout    <= 1'b0;
            frame      <= 1'b0;
        end else begin
            mode       <= mode_next;
            count      <= count_next;
            valid_meta <= valid;
            valid_sync <= valid_meta;

            if (ramps_start)
                armed <= 1'b1;
            else if (disarming)
                armed <= 1'b0;

            frame      <= starting;
            equalise   <= starting;
            ramp_reset <= !converting;
            clear      <= (mode_next == STOPPED) || reading;
            ready      <= reporting && valid_sync;
            timeout    <= reporting && !valid_sync;

            // addr_q is stable from VALID until the next DONE, which comes
            // after clock 4, so it is copied without a synchroniser.
            if (reporting && valid_sync)
                address <= addr_q;
        end
    end

endmodule
