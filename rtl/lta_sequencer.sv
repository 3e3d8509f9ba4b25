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
    output logic       phase,
    output logic       sample,
    output logic [2:0] address,
    output logic       ready,
    output logic       timeout,
    output logic       frame
);

    localparam logic [3:0] CLOCK_READ = 4'd2;
    localparam logic [3:0] CLOCK_RAMP = 4'd3;
    localparam logic [3:0] CLOCK_LAST = 4'd15;

    // After enable falls, FLUSHING runs one whole frame that converts the
    // last sample, and CLOSING runs clocks 0 to 2 of the next to report it.
    typedef enum logic [1:0] {
        STOPPED  = 2'd0,
        RUNNING  = 2'd1,
        FLUSHING = 2'd2,
        CLOSING  = 2'd3
    } mode_t;

    // Two-bit state, so that synthesis adds no one-hot register
    (* fsm_encoding = "none" *) mode_t mode;
    mode_t      mode_next;
    logic [3:0] count;
    logic [3:0] count_next;
    logic       restart;
    logic       loaded;
    logic       armed;
    logic       valid_meta;
    logic       valid_sync;
    logic       reset_meta;
    logic       reset_sync;
    logic       bias_catch;
    logic [2:0] bias_lost;

    logic       framed;
    logic       framed_next;
    logic       starting;
    logic       boundary;
    logic       converting;
    logic       freezing;
    logic       reading;
    logic       reporting;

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
                if (count == CLOCK_LAST)
                    mode_next = CLOSING;

            // A restart from here begins with two silent frames, because the
            // copier that sampled through the flush frame saw no frame strobe.
            CLOSING:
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
    assign framed      = (mode == RUNNING) || (mode == FLUSHING);
    assign framed_next = (mode_next == RUNNING) || (mode_next == FLUSHING);
    assign starting    = (mode_next == RUNNING) && (count_next == '0);
    assign boundary    = (mode_next != STOPPED) && (count_next == '0);
    assign converting  = framed_next && (count_next >= CLOCK_RAMP);
    assign freezing    = framed_next && (count_next == CLOCK_LAST);
    assign reading     = (mode_next != STOPPED) && (count_next == CLOCK_READ);
    assign reporting   = reading && armed;

    // Bias hold
    // bias_lost keeps one bit for each of the last three eight-clock
    // windows and shifts into clocks 0 and 8 in every mode. The ramps stay
    // in reset when any bit is set at clock 3. In consecutive frames this
    // holds a frame for BIAS_OK low at any time from 8 clocks before its
    // sampling frame began until its own clock 0, 27 to 3 clocks before the
    // ramp start. A start moves the phase of the shifts, and frame 1, the
    // first whose conversion is reported, covers from between 9 and 16
    // clocks before its sampling frame. A loss that begins in clocks 0 to 2
    // falls in the next frame's sample, and that frame is held instead. A
    // held frame reports a timeout.
    //
    // The shift is decoded from count rather than count_next, because the
    // shorter decode draws less in the routed netlist.
    logic bias_shift;
    logic bias_hold;
    assign bias_shift = (count[2:0] == 3'd7) && !restart;
    assign bias_hold  = |bias_lost;

    // Clock gates
    // Each group of registers is clocked only at the edges where it can
    // change in a running or flush frame: the start group at clocks 0, 1
    // and 3, and the read group at clocks 15, 0, 2 and 3. The start group
    // is clocked at every edge otherwise, and the read group at every edge
    // while stopped and at clocks 0, 2 and 3 of the closing frame, so that
    // VALID taken at clock 15 reaches the read. The bias group is clocked
    // only at its shifts, in every mode, so it needs no hold multiplexer.
    logic start_window;
    logic read_window;
    logic bias_window;
    logic count_clock;
    logic start_clock;
    logic read_clock;
    logic bias_clock;

    assign start_window = !framed || (count_next <= 4'd1) || (count_next == CLOCK_RAMP);
    assign read_window  = (mode == STOPPED) || (count_next == CLOCK_LAST) || (count_next == '0) ||
                          (count_next == CLOCK_READ) || (count_next == CLOCK_RAMP);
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
    // use it three clocks later at clock 3, which leaves it more time to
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

    // Frame start, ramps, copier phase and state
    // loaded marks a copier that sampled a whole running frame, and armed
    // a conversion that ran on one, so the first two frames after a start
    // report nothing. phase holds its value while stopped, so the copier
    // that tracked the input is the one handed to the ramps by the first
    // toggle.
    logic frame_strobe;
    assign frame = frame_strobe;

    always_ff @(posedge start_clock or negedge reset_sync) begin
        if (!reset_sync) begin
            mode         <= STOPPED;
            loaded       <= 1'b0;
            armed        <= 1'b0;
            phase        <= 1'b0;
            ramp_reset   <= 1'b1;
            frame_strobe <= 1'b0;
        end else begin
            mode <= mode_next;

            if (boundary) begin
                armed  <= loaded;
                loaded <= (mode == RUNNING);
            end

            phase        <= phase ^ (framed_next && (count_next == '0));
            frame_strobe <= starting;
            ramp_reset   <= !converting || bias_hold;
        end
    end

    // Sample, VALID synchroniser and report
    // VALID is taken at clock 15, so a conversion that ends after the
    // sample freezes is reported as a timeout. sample stays high while
    // stopped, so the copier on the input keeps its diode switch closed,
    // and the pin stays at its working voltage rather than drifting with
    // a held gate.
    always_ff @(posedge read_clock or negedge reset_sync) begin
        if (!reset_sync) begin
            sample     <= 1'b0;
            valid_meta <= 1'b0;
            valid_sync <= 1'b0;
            clear      <= 1'b1;
            address    <= '0;
            ready      <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            sample     <= !freezing;
            valid_meta <= valid;
            valid_sync <= valid_meta;
            clear      <= (mode_next == STOPPED) || reading;
            ready      <= reporting && valid_sync;
            timeout    <= reporting && !valid_sync;

            // addr_q is stable from VALID until the next DONE, which comes
            // after clock 3, so it is copied without a synchroniser.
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
