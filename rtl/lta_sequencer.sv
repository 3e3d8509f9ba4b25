// ---------------------------------------------------------------------------
// lta_sequencer.sv    conversion sequencer of the loser-take-all macro
// ---------------------------------------------------------------------------

module lta_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       bias_ok,
    input  logic       valid,
    input  logic [2:0] addr_q,
    output logic       ramp_reset,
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

    // Two-bit state, so that synthesis adds no one-hot register
    (* fsm_encoding = "none" *) mode_t mode;
    mode_t      mode_next;
    logic [3:0] count;
    logic [3:0] count_next;
    logic       restart;
    logic       armed;
    logic       valid_meta;
    logic       valid_sync;
    logic       reset_meta;
    logic       reset_sync;
    logic       bias_catch;
    logic [2:0] bias_lost;

    logic       starting;
    logic       converting;
    logic       reading;
    logic       reporting;
    logic       ramps_start;
    logic       disarming;

    // Frame position
    always_comb begin
        mode_next = mode;
        restart   = 1'b0;

        case (mode)
            STOPPED:
                if (enable && reset_sync) begin
                    mode_next = RUNNING;
                    restart   = 1'b1;
                end

            RUNNING:
                if (count == CLOCK_LAST && !enable)
                    mode_next = FLUSHING;

            FLUSHING:
                if (count == CLOCK_READ) begin
                    if (enable) begin
                        mode_next = RUNNING;
                        restart   = 1'b1;
                    end else
                        mode_next = STOPPED;
                end

            default: begin
                mode_next = STOPPED;
                restart   = 1'b1;
            end
        endcase

        // The counter has no reset and runs on while stopped and in reset,
        // because it times the bias history. The wrap is written as a test
        // so that an unknown start value in simulation becomes 0.
        if (restart)
            count_next = '0;
        else if (count != CLOCK_LAST)
            count_next = count + 4'd1;
        else
            count_next = '0;
    end

    // Decode of the coming clock
    assign starting    = (mode_next == RUNNING) && (count_next == '0);
    assign converting  = (mode_next == RUNNING) && (count_next >= CLOCK_RAMP);
    assign reading     = (mode_next != STOPPED) && (count_next == CLOCK_READ);
    assign reporting   = reading && armed;
    assign ramps_start = (mode_next == RUNNING) && (count_next == CLOCK_RAMP);
    assign disarming   = (mode == FLUSHING) && (mode_next != FLUSHING);

    // Bias hold
    // bias_lost keeps one bit for each of the last three eight-clock
    // windows and shifts into clocks 2 and 10 in every mode. The ramps stay
    // in reset when any bit is set at clock 4. In a running frame this
    // covers BIAS_OK low from 26 clocks to 2 clocks before the ramp start,
    // and in the first frame after a start from 21 to 28 clocks, depending
    // on the phase of the start. A held frame reports a timeout.
    //
    // The shift is decoded from count rather than count_next, because the
    // shorter decode draws less in the routed netlist.
    logic bias_shift;
    logic bias_hold;
    assign bias_shift = (count[2:0] == 3'd1) && !restart;
    assign bias_hold  = |bias_lost;

    // Clock gates
    // Each group of registers is clocked only at the edges where it can
    // change in a running frame: the start group at clocks 0, 1 and 4 and
    // the read group at clocks 2 and 3. Both are clocked at every edge
    // while frames are stopped or flushing. The bias group is clocked only
    // at its shifts, in every mode, so it needs no hold multiplexer.
    logic start_window;
    logic read_window;
    logic bias_window;
    logic count_clock;
    logic start_clock;
    logic read_clock;
    logic bias_clock;

    assign start_window = (mode != RUNNING) || (count_next <= 4'd1) || (count_next == CLOCK_RAMP);
    assign read_window  = (mode != RUNNING) || (count_next == CLOCK_READ) || (count_next == CLOCK_READ + 4'd1);
    assign bias_window  = bias_shift;

    // The counter is clocked through a gate held open, so that its clock
    // arrives with the gated registers' and its paths to them need no
    // hold delay cells.
    lta_clock_gate count_gate (
        .clk       (clk),
        .enable    (1'b1),
        .gated_clk (count_clock)
    );

    lta_clock_gate start_gate (
        .clk       (clk),
        .enable    (start_window),
        .gated_clk (start_clock)
    );

    lta_clock_gate read_gate (
        .clk       (clk),
        .enable    (read_window),
        .gated_clk (read_clock)
    );

    lta_clock_gate bias_gate (
        .clk       (clk),
        .enable    (bias_window),
        .gated_clk (bias_clock)
    );

    // Frame counter
    always_ff @(posedge count_clock)
        count <= count_next;

    // Reset synchroniser
    // rst_n asserts at once and is released through two flops, so every
    // register leaves reset at the same edge. The start group's clock is
    // used because its gate is open whenever the mode is held stopped.
    always_ff @(posedge start_clock or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // Bias catch and history
    // BIAS_OK low sets bias_catch at once, so a loss of any length is kept
    // until the next shift. bias_lost[0] samples the catch, and the ramps
    // use it two clocks later at clock 4, which leaves it more time to
    // settle than the second flop of a two-flop synchroniser. Neither has
    // a reset, so that a loss during reset still holds the frames after
    // it. Their power-up value is therefore arbitrary until four shifts
    // have passed.
    always_ff @(posedge bias_clock or negedge bias_ok) begin
        if (!bias_ok)
            bias_catch <= 1'b1;
        else
            bias_catch <= 1'b0;
    end

    always_ff @(posedge bias_clock)
        bias_lost <= {bias_lost[1:0], bias_catch};

    // Frame start, ramps and state
    logic frame_strobe;
    assign frame = frame_strobe;

    always_ff @(posedge start_clock or negedge reset_sync) begin
        if (!reset_sync) begin
            mode         <= STOPPED;
            armed        <= 1'b0;
            valid_meta   <= 1'b0;
            valid_sync   <= 1'b0;
            ramp_reset   <= 1'b1;
            frame_strobe <= 1'b0;
        end else begin
            mode       <= mode_next;
            valid_meta <= valid;
            valid_sync <= valid_meta;

            if (ramps_start)
                armed <= 1'b1;
            else if (disarming)
                armed <= 1'b0;

            frame_strobe <= starting;
            ramp_reset   <= !converting || bias_hold;
        end
    end

    // Report
    always_ff @(posedge read_clock or negedge reset_sync) begin
        if (!reset_sync) begin
            clear   <= 1'b1;
            address <= '0;
            ready   <= 1'b0;
            timeout <= 1'b0;
        end else begin
            clear   <= (mode_next == STOPPED) || reading;
            ready   <= reporting && valid_sync;
            timeout <= reporting && !valid_sync;

            // addr_q is stable from VALID until the next DONE, which comes
            // after clock 4, so it is copied without a synchroniser.
            if (reporting && valid_sync)
                address <= addr_q;
        end
    end

endmodule

// ---------------------------------------------------------------------------
// Integrated clock gate
// ---------------------------------------------------------------------------
// Synthesis takes the kit's latch-based gate. Simulators get the same
// function, with the enable latched while the clock is low.

module lta_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk && enable_latched;
`endif

endmodule
