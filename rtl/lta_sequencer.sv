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
    output logic       equalise,
    output logic       clear,
    output logic [2:0] address,
    output logic       ready,
    output logic       timeout,
    output logic       frame
);

    localparam logic [3:0] CLOCK_READ = 4'd2;
    localparam logic [3:0] CLOCK_RAMP = 4'd4;
    localparam logic [3:0] CLOCK_BIAS = 4'd14;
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
    logic       armed;
    logic       valid_meta;
    logic       valid_sync;
    logic       bias_meta;
    logic       bias_sync;
    logic [1:0] bias_lost;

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

    // Bias hold
    // bias_lost holds the guard's state at this frame's start and at the
    // last one. The ramps stay in reset while either is set, so the mirrors
    // get one whole frame with the cascodes on before a conversion counts.
    // A held frame reports a timeout. The synchroniser leaves reset as
    // present, so that frame 0 after reset converts as before.
    logic bias_hold;
    assign bias_hold = |bias_lost;

    // Clock gates
    // Each group of registers is clocked only at the edges where it can
    // change in a running frame: the start group at clocks 0, 1 and 4, the
    // read group at clocks 2 and 3, and the bias synchroniser at clocks 14
    // and 15, which keeps its sampling instants. Every register is clocked
    // while frames are stopped or flushing.
    logic start_window;
    logic read_window;
    logic bias_window;
    logic count_clock;
    logic start_clock;
    logic read_clock;
    logic bias_clock;

    assign start_window = (mode != RUNNING) || (count_next <= 4'd1) || (count_next == CLOCK_RAMP);
    assign read_window  = (mode != RUNNING) || (count_next == CLOCK_READ) || (count_next == CLOCK_READ + 4'd1);
    assign bias_window  = (mode != RUNNING) || (count_next >= CLOCK_BIAS);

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
    always_ff @(posedge count_clock or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= count_next;
    end

    // Bias synchroniser
    always_ff @(posedge bias_clock or negedge rst_n) begin
        if (!rst_n) begin
            bias_meta <= 1'b1;
            bias_sync <= 1'b1;
        end else begin
            bias_meta <= bias_ok;
            bias_sync <= bias_meta;
        end
    end

    // Frame start, ramps and state
    // equalise is the frame strobe itself, so one register drives both.
    logic frame_strobe;
    assign frame    = frame_strobe;
    assign equalise = frame_strobe;

    always_ff @(posedge start_clock or negedge rst_n) begin
        if (!rst_n) begin
            mode         <= STOPPED;
            armed        <= 1'b0;
            valid_meta   <= 1'b0;
            valid_sync   <= 1'b0;
            bias_lost    <= 2'b00;
            ramp_reset   <= 1'b1;
            frame_strobe <= 1'b0;
        end else begin
            mode       <= mode_next;
            valid_meta <= valid;
            valid_sync <= valid_meta;

            if (starting)
                bias_lost <= {bias_lost[0], !bias_sync};

            if (ramps_start)
                armed <= 1'b1;
            else if (disarming)
                armed <= 1'b0;

            frame_strobe <= starting;
            ramp_reset   <= !converting || bias_hold;
        end
    end

    // Report
    always_ff @(posedge read_clock or negedge rst_n) begin
        if (!rst_n) begin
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
