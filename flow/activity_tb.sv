// ---------------------------------------------------------------------------
// activity_tb.sv    frame run of the routed sequencer for power
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module activity_tb;

    localparam realtime CLOCK_PERIOD = 15.625ns;
    localparam int      FRAME_CLOCKS = 16;
    localparam int      PREROLL      = 2;
    localparam int      WARM_FRAMES  = 2;
    localparam int      FRAMES       = 40;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       enable  = 1'b0;
    logic       bias_ok = 1'b1;
    logic       valid;
    logic [2:0] addr_q;
    logic       ramp_reset;
    logic       clear;
    logic       phase;
    logic       sample;
    logic [2:0] address;
    logic       ready;
    logic       timeout;
    logic       frame;

    int seed     = 7321;
    bit counting = 1'b0;
    int reports  = 0;
    int wrong    = 0;
    int timeouts = 0;
    int expected[$];

    lta_sequencer dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .bias_ok    (bias_ok),
        .valid      (valid),
        .addr_q     (addr_q),
        .ramp_reset (ramp_reset),
        .clear      (clear),
        .phase      (phase),
        .sample     (sample),
        .address    (address),
        .ready      (ready),
        .timeout    (timeout),
        .frame      (frame)
    );

    converter_model model (
        .ramp_reset (ramp_reset),
        .clear      (clear),
        .phase      (phase),
        .sample     (sample),
        .valid      (valid),
        .addr_q     (addr_q)
    );

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // Report check
    always @(negedge clk) begin
        if (!counting) begin
        end else if (ready === 1'b1) begin
            reports = reports + 1;
            if (expected.size() == 0 || address !== expected.pop_front())
                wrong = wrong + 1;
        end
        if (counting && timeout === 1'b1)
            timeouts = timeouts + 1;
    end

    // Frames
    // Conversions end between 19 ns and 180 ns after the ramps start, as
    // the converter gives them from 5.5 uA down to 1 uA. The counter and the
    // bias history have no reset, so the netlist holds unknown values in
    // them until the first start and four bias shifts after it. The first
    // frames therefore never convert, and their timeouts are not counted.
    // The inputs of a frame are reported at clock 2 of the second frame
    // after it, so the count starts two frames after the first counted
    // plan and ends two frames after the last.
    initial begin
        int winner;

        #(3 * CLOCK_PERIOD + 1ns);
        rst_n = 1'b1;
        #(2 * CLOCK_PERIOD);
        enable = 1'b1;

        for (int i = 0; i < PREROLL + WARM_FRAMES + FRAMES + 2; i++) begin
            @(posedge frame);
            @(negedge clk);
            if (i == PREROLL + 2)
                counting = 1'b1;
            if (i == PREROLL + WARM_FRAMES) begin
                $dumpfile("activity.vcd");
                $dumpvars(0, activity_tb.dut);
            end
            if (i == PREROLL + WARM_FRAMES + FRAMES)
                $dumpoff;

            if (i < PREROLL || i >= PREROLL + WARM_FRAMES + FRAMES) begin
                model.delay_ns = -1.0;
            end else begin
                winner = $unsigned($random(seed)) % 8;
                model.winner   = winner[2:0];
                model.delay_ns = 19.0 + ($unsigned($random(seed)) % 16100) / 100.0;
                expected.push_back(winner);
            end
        end

        repeat (4) @(negedge clk);
        counting = 1'b0;

        $display("netlist_reports = %0d", reports);
        $display("netlist_wrong = %0d", wrong);
        $display("netlist_timeouts = %0d", timeouts);
        if (wrong != 0 || timeouts != 0 || reports != WARM_FRAMES + FRAMES)
            $fatal(1, "the netlist's reports differ from the frames' plan");
        $finish;
    end

endmodule
