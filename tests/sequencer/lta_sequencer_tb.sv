// ---------------------------------------------------------------------------
// lta_sequencer_tb.sv    self-checking testbench of the conversion sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module lta_sequencer_tb;

    localparam realtime CLOCK_PERIOD  = 15.625ns;
    localparam int      FRAME_CLOCKS  = 16;
    localparam int      CLOCK_READ    = 2;
    localparam int      CLOCK_RAMP    = 3;
    localparam int      CLOCK_LAST    = 15;
    localparam int      TIMED_OUT     = 8;
    localparam int      MESSAGE_LIMIT = 30;
    localparam real     NEVER         = -1.0;
    localparam realtime FRAME_PERIOD  = FRAME_CLOCKS * CLOCK_PERIOD;
    localparam realtime EDGE_MARGIN   = 0.1ns;

    typedef enum int {STOPPED, RUNNING, FLUSHING, CLOSING} mode_t;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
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

    int failures        = 0;
    int unknown_outputs = 0;
    bit watching        = 1'b0;
    int seed            = 20240;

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

    task automatic fail(input string text);
        failures = failures + 1;
        if (failures <= MESSAGE_LIMIT)
            $display("mismatch at %0.3f ns: %s", $realtime, text);
        else if (failures == MESSAGE_LIMIT + 1)
            $display("further mismatches not shown");
    endtask

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    function automatic int unknown_bits(input logic [9:0] bits);
        int count = 0;
        for (int i = 0; i < 10; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                count++;
        return count;
    endfunction

    wire [9:0] outputs = {ramp_reset, clear, phase, sample, address, ready, timeout, frame};

    always @(outputs)
        if (watching)
            unknown_outputs += unknown_bits(outputs);

    always @(negedge clk)
        if (watching)
            unknown_outputs += unknown_bits(outputs);

    // -----------------------------------------------------------------------
    // Reference frame position
    // -----------------------------------------------------------------------
    // Outputs are sampled at the falling clock edge, and stimuli change 1 ns
    // later. free_count follows the sequencer's counter, which runs in
    // every mode and restarts with each start, because the bias history
    // shifts on it.

    mode_t      reference_mode  = STOPPED;
    int         reference_count = 0;
    int         free_count      = -1;
    logic       reference_phase = 1'b0;
    bit         out_of_reset    = 1'b0;
    logic       enable_at_edge  = 1'b0;
    int         cycle           = 0;
    realtime    last_rising_edge = 0.0;
    realtime    frame_start      = 0.0;

    always @(posedge clk) begin
        enable_at_edge   = enable;
        last_rising_edge = $realtime;
    end

    // Reset synchroniser reference
    logic reference_reset_meta = 1'b1;
    logic reference_reset_sync = 1'b1;
    logic released_at_edge     = 1'b1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reference_reset_meta = 1'b0;
            reference_reset_sync = 1'b0;
            released_at_edge     = 1'b0;
        end else begin
            released_at_edge     = reference_reset_sync;
            reference_reset_sync = reference_reset_meta;
            reference_reset_meta = 1'b1;
        end

    function automatic bit framed();
        return reference_mode == RUNNING || reference_mode == FLUSHING;
    endfunction

    // -----------------------------------------------------------------------
    // Bias hold rule
    // -----------------------------------------------------------------------
    // The history shifts at the edges into clocks 0 and 8 of free_count,
    // except at a start. A frame must be held when a low interval of
    // BIAS_OK overlaps the span from the fourth-last shift to the last one
    // before its ramp start, and must convert when none comes within
    // EDGE_MARGIN of it. Every frame whose conversion is reported must
    // cover at least the 8 clocks before its sampling frame and that frame.
    localparam int MUST_CONVERT = 0;
    localparam int MUST_HOLD    = 1;
    localparam int EITHER       = 2;

    realtime loss_begin[$];
    realtime loss_end[$];
    realtime shift_times[$];
    bit      frame_held        = 1'b0;
    int      held_frames       = 0;
    int      bias_decisions[3] = '{0, 0, 0};

    always @(bias_ok)
        if (bias_ok === 1'b0) begin
            loss_begin.push_back($realtime);
            loss_end.push_back(-1.0);
        end else if (loss_end.size() > 0 && loss_end[loss_end.size() - 1] < 0.0)
            loss_end[loss_end.size() - 1] = $realtime;

    function automatic int bias_rule();
        int      rule = MUST_CONVERT;
        int      shifts;
        realtime newest;
        realtime oldest;
        realtime ends;

        shifts = shift_times.size();
        if (shifts < 4)
            return EITHER;
        newest = shift_times[shifts - 1];
        oldest = shift_times[shifts - 4];

        for (int i = 0; i < loss_begin.size(); i++) begin
            ends = loss_end[i] < 0.0 ? last_rising_edge + FRAME_PERIOD : loss_end[i];
            if (loss_begin[i] < newest - EDGE_MARGIN && ends > oldest + EDGE_MARGIN)
                return MUST_HOLD;
            if (loss_begin[i] < newest + EDGE_MARGIN && ends > oldest - EDGE_MARGIN)
                rule = EITHER;
        end
        return rule;
    endfunction

    task automatic check_window(input bit reported_frame);
        int shifts;

        shifts = shift_times.size();
        if (!reported_frame || shifts < 4)
            return;
        if (shift_times[shifts - 4] > frame_start - 24 * CLOCK_PERIOD + EDGE_MARGIN ||
            shift_times[shifts - 1] < frame_start - EDGE_MARGIN)
            fail($sformatf("bias window %0.3f to %0.3f ns misses the sampling frame of the frame at %0.3f ns",
                           shift_times[shifts - 4], shift_times[shifts - 1], frame_start));
    endtask

    // Decided at clock 3 of every running or flush frame from the rule and,
    // where either is accepted, from the ramps themselves.
    task automatic decide_hold();
        int rule;

        rule = bias_rule();
        bias_decisions[rule]++;
        case (rule)
            MUST_HOLD:    frame_held = 1'b1;
            MUST_CONVERT: frame_held = 1'b0;
            default:      frame_held = (ramp_reset === 1'b1);
        endcase
        if (frame_held)
            held_frames++;
    endtask

    // -----------------------------------------------------------------------
    // Pipeline and report scoreboard
    // -----------------------------------------------------------------------
    // The inputs held at clock 15 of a running frame are the copier's
    // sample. The next running or flush frame converts it, and clock 2 of
    // the frame after must report it: ready with the winner when its delay
    // ends before clock 15, otherwise a timeout, and a timeout whenever the
    // conversion was held. No other clock may report.

    real        input_delay    = NEVER;
    int         input_winner   = 0;
    bit         sampled_whole  = 1'b0;
    real        sampled_delay  = NEVER;
    int         sampled_winner = 0;
    bit         delivered_whole  = 1'b0;
    real        delivered_delay  = NEVER;
    int         delivered_winner = 0;
    logic [2:0] held_address   = 3'd0;
    int         expected_due[$];
    int         expected_value[$];
    int         reported[$];

    // Queues live at module level because Icarus crashes on automatic ones.
    real        plan_delays[$];
    int         plan_winners[$];
    int         expected_reports[$];

    // A conversion reaches VALID if its delay ends before clock 15.
    function automatic int outcome(input real delay_ns, input int winner);
        return (delay_ns >= 0.0 && delay_ns < (CLOCK_LAST - CLOCK_RAMP) * CLOCK_PERIOD) ? winner : TIMED_OUT;
    endfunction

    always @(negedge clk) begin
        cycle = cycle + 1;
        if (watching) begin
            if (!rst_n)
                check_reset();
            else begin
                advance_reference();
                advance_pipeline();
                check_frame_outputs();
                check_reports();
            end
        end
    end

    task automatic check_reset();
        reference_mode  = STOPPED;
        reference_count = 0;
        reference_phase = 1'b0;
        out_of_reset    = 1'b0;
        frame_held      = 1'b0;
        sampled_whole   = 1'b0;
        delivered_whole = 1'b0;
        held_address    = 3'd0;
        expected_due.delete();
        expected_value.delete();
        advance_free_count(1'b0);

        if (ramp_reset !== 1'b1 || clear !== 1'b1 || phase !== 1'b0 || sample !== 1'b0 ||
            frame !== 1'b0 || ready !== 1'b0 || timeout !== 1'b0 || address !== 3'd0)
            fail($sformatf("outputs in reset are %b, not 1100_000_000", outputs));
    endtask

    task automatic advance_free_count(input bit restart);
        if (restart)
            free_count = 0;
        else if (free_count < 0)
            free_count = 0;
        else begin
            if (free_count % 8 == 7)
                shift_times.push_back(last_rising_edge);
            free_count = (free_count + 1) % FRAME_CLOCKS;
        end
        while (shift_times.size() > 4)
            void'(shift_times.pop_front());
    endtask

    task automatic advance_reference();
        bit restart = 1'b0;

        if (released_at_edge)
            out_of_reset = 1'b1;

        case (reference_mode)
            STOPPED:
                if (enable_at_edge && released_at_edge) begin
                    reference_mode  = RUNNING;
                    reference_count = 0;
                    restart         = 1'b1;
                end

            RUNNING:
                if (reference_count == CLOCK_LAST) begin
                    reference_count = 0;
                    if (!enable_at_edge)
                        reference_mode = FLUSHING;
                end else
                    reference_count++;

            FLUSHING:
                if (reference_count == CLOCK_LAST) begin
                    reference_count = 0;
                    reference_mode  = CLOSING;
                end else
                    reference_count++;

            CLOSING:
                if (reference_count == CLOCK_READ) begin
                    reference_count = 0;
                    if (enable_at_edge) begin
                        reference_mode = RUNNING;
                        restart        = 1'b1;
                    end else
                        reference_mode = STOPPED;
                end else
                    reference_count++;
        endcase

        advance_free_count(restart);
        if (framed() && reference_count == 0) begin
            reference_phase = !reference_phase;
            frame_start     = last_rising_edge;
        end
    endtask

    task automatic advance_pipeline();
        if (framed() && reference_count == 0) begin
            delivered_whole  = sampled_whole;
            delivered_delay  = sampled_delay;
            delivered_winner = sampled_winner;
            sampled_whole    = 1'b0;
        end

        if (framed() && reference_count == CLOCK_RAMP) begin
            decide_hold();
            check_window(delivered_whole);
            if (delivered_whole) begin
                expected_due.push_back(cycle + FRAME_CLOCKS - CLOCK_RAMP + CLOCK_READ);
                expected_value.push_back(frame_held ? TIMED_OUT : outcome(delivered_delay, delivered_winner));
            end
            delivered_whole = 1'b0;
        end

        if (reference_mode == RUNNING && reference_count == CLOCK_LAST) begin
            sampled_whole  = 1'b1;
            sampled_delay  = input_delay;
            sampled_winner = input_winner;
        end
    endtask

    task automatic check_frame_outputs();
        logic expected_frame;
        logic expected_ramp_reset;
        logic expected_clear;
        logic expected_sample;

        expected_frame      = (reference_mode == RUNNING) && (reference_count == 0);
        expected_ramp_reset = !(framed() && reference_count >= CLOCK_RAMP) || frame_held;
        expected_clear      = (reference_mode == STOPPED) || (reference_count == CLOCK_READ);
        expected_sample     = out_of_reset && !(framed() && reference_count == CLOCK_LAST);

        if (frame !== expected_frame)
            fail($sformatf("frame is %b at clock %0d of mode %s", frame, reference_count, reference_mode.name()));
        if (ramp_reset !== expected_ramp_reset)
            fail($sformatf("ramp_reset is %b at clock %0d of mode %s", ramp_reset, reference_count, reference_mode.name()));
        if (clear !== expected_clear)
            fail($sformatf("clear is %b at clock %0d of mode %s", clear, reference_count, reference_mode.name()));
        if (phase !== reference_phase)
            fail($sformatf("phase is %b at clock %0d of mode %s", phase, reference_count, reference_mode.name()));
        if (sample !== expected_sample)
            fail($sformatf("sample is %b at clock %0d of mode %s", sample, reference_count, reference_mode.name()));
    endtask

    task automatic check_reports();
        int value;

        while (expected_due.size() > 0 && expected_due[0] < cycle) begin
            fail($sformatf("no report for the conversion due in cycle %0d", expected_due[0]));
            void'(expected_due.pop_front());
            void'(expected_value.pop_front());
        end

        if (ready === 1'b1 && timeout === 1'b1)
            fail("ready and timeout together");

        if (expected_due.size() > 0 && expected_due[0] == cycle) begin
            void'(expected_due.pop_front());
            value = expected_value.pop_front();
            if (value == TIMED_OUT) begin
                if (timeout !== 1'b1 || ready !== 1'b0)
                    fail($sformatf("timeout expected, ready %b timeout %b", ready, timeout));
            end else begin
                if (ready !== 1'b1 || timeout !== 1'b0)
                    fail($sformatf("ready expected with address %0d, ready %b timeout %b", value, ready, timeout));
                held_address = value[2:0];
            end
        end else if (ready !== 1'b0 || timeout !== 1'b0)
            fail($sformatf("unexpected report, ready %b timeout %b address %0d", ready, timeout, address));

        if (ready === 1'b1)
            reported.push_back(int'(address));
        else if (timeout === 1'b1)
            reported.push_back(TIMED_OUT);

        if (address !== held_address)
            fail($sformatf("address is %b, last result was %0d", address, held_address));
    endtask

    // -----------------------------------------------------------------------
    // Stimulus helpers
    // -----------------------------------------------------------------------

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
        #1ns;
    endtask

    task automatic wait_frame();
        for (int i = 0; i < 3 * FRAME_CLOCKS; i++) begin
            clocks(1);
            if (frame === 1'b1)
                return;
        end
        fail("no frame strobe");
    endtask

    task automatic plan(input real delay_ns, input int winner);
        input_delay    = delay_ns;
        input_winner   = winner;
        model.delay_ns = delay_ns;
        model.winner   = winner[2:0];
    endtask

    task automatic random_plan(output real delay_ns, output int winner);
        winner   = $unsigned($random(seed)) % 8;
        delay_ns = 19.0 + ($unsigned($random(seed)) % 16000) / 100.0 + 0.37;
    endtask

    task automatic assert_reset(input realtime offset);
        @(negedge clk);
        #(offset);
        rst_n = 1'b0;
        #0.1ns;
        if (ramp_reset !== 1'b1 || clear !== 1'b1 || phase !== 1'b0 || sample !== 1'b0 ||
            frame !== 1'b0 || ready !== 1'b0 || timeout !== 1'b0 || address !== 3'd0)
            fail($sformatf("outputs just after rst_n fell are %b", outputs));
    endtask

    task automatic release_reset();
        @(negedge clk);
        #1ns;
        rst_n = 1'b1;
    endtask

    task automatic stop_and_settle();
        enable = 1'b0;
        clocks(3 * FRAME_CLOCKS + 8);
        if (reference_mode != STOPPED)
            fail("frames still running after enable fell");
    endtask

    task automatic expect_reports(input string scenario);
        if (reported.size() != expected_reports.size()) begin
            fail($sformatf("%s gave %0d reports, not %0d", scenario, reported.size(), expected_reports.size()));
            return;
        end
        for (int i = 0; i < expected_reports.size(); i++)
            if (reported[i] != expected_reports[i])
                fail($sformatf("%s report %0d is %0d, not %0d (8 for timeout)",
                               scenario, i, reported[i], expected_reports[i]));
    endtask

    // Frames started from a stopped sequencer, one plan a frame. Enable falls
    // just after the last frame strobe, so every plan is reported, the last
    // at clock 2 of the frame after the flush.
    task automatic run_frames(input string scenario);
        int reports_at_start;

        reported.delete();
        expected_reports.delete();
        enable = 1'b1;
        for (int i = 0; i < plan_delays.size(); i++) begin
            wait_frame();
            plan(plan_delays[i], plan_winners[i]);
            expected_reports.push_back(outcome(plan_delays[i], plan_winners[i]));
            if (i == 0)
                reports_at_start = reported.size();
            if (i == 2 && reported.size() != reports_at_start)
                fail($sformatf("%s reported from its first two frames", scenario));
            if (i == plan_delays.size() - 1)
                enable = 1'b0;
        end
        stop_and_settle();
        expect_reports(scenario);
    endtask

    // Frames with random plans while enable is already high
    task automatic random_frames(input int count);
        real delay_ns;
        int  winner;

        for (int i = 0; i < count; i++) begin
            wait_frame();
            random_plan(delay_ns, winner);
            plan(delay_ns, winner);
        end
    endtask

    task automatic loss(input realtime width);
        bias_ok = 1'b0;
        #(width);
        bias_ok = 1'b1;
    endtask

    task automatic expect_report_at(input string scenario, input int index, input int value);
        if (reported.size() <= index)
            fail($sformatf("%s gave no report %0d", scenario, index));
        else if (reported[index] != value)
            fail($sformatf("%s report %0d is %0d, not %0d (8 for timeout)",
                           scenario, index, reported[index], value));
    endtask

    task automatic expect_held(input string scenario, input int held_before);
        if (held_frames == held_before)
            fail($sformatf("%s held no frame", scenario));
    endtask

    // Releases rst_n at an offset from a rising clock edge and checks that
    // the first frame strobe comes at the third edge after it.
    task automatic release_near_edge(input realtime offset);
        int released_cycle;

        @(posedge clk);
        #(CLOCK_PERIOD + offset);
        rst_n = 1'b1;
        released_cycle = cycle;
        wait_frame();
        if (cycle - released_cycle != (offset < 0 ? 3 : 4))
            fail($sformatf("frame 0 came %0d falling edges after rst_n rose %0.3f ns from an edge",
                           cycle - released_cycle, offset));
    endtask

    task automatic expect_stopped(input string scenario, input int count);
        int   reports_before;
        logic phase_before;

        reports_before = reported.size();
        phase_before   = phase;
        for (int i = 0; i < count; i++) begin
            clocks(1);
            if (clear !== 1'b1 || ramp_reset !== 1'b1 || frame !== 1'b0 ||
                sample !== out_of_reset || phase !== phase_before)
                fail($sformatf("%s not stopped, clear %b ramp_reset %b frame %b sample %b phase %b",
                               scenario, clear, ramp_reset, frame, sample, phase));
        end
        if (reported.size() != reports_before)
            fail($sformatf("%s reported while stopped", scenario));
    endtask

    // -----------------------------------------------------------------------
    // Scenarios
    // -----------------------------------------------------------------------

    initial begin
        real delay_ns;
        int  winner;
        int  first_cycle;

        // Reset at power-up
        // rst_n is held for 40 clocks, so the bias history has shifted four
        // times before the release.
        #1ns;
        rst_n = 1'b0;
        #1ps;
        watching = 1'b1;
        clocks(40);
        release_reset();
        expect_stopped("power-up", 12);

        // Normal frames
        plan_delays.delete();
        plan_winners.delete();
        for (int i = 0; i < 24; i++) begin
            random_plan(delay_ns, winner);
            plan_delays.push_back(delay_ns);
            plan_winners.push_back(winner);
        end
        plan_delays[3] = 19.02;
        plan_delays[4] = 187.33;
        plan_delays[5] = 100.0;
        for (int i = 0; i < 8; i++)
            plan_winners[8 + i] = i;
        run_frames("normal frames");

        // Timeouts
        plan_delays  = '{55.1, NEVER, NEVER, 187.7, 130.4, 200.0, 187.3, NEVER, 43.7};
        plan_winners = '{3,    6,     1,     4,     7,     2,     1,     5,     0};
        run_frames("timeouts");
        if (address !== 3'd0)
            fail("address after the timeout scenario is not 0");

        // VALID and address 5 held across rst_n while stopped
        assert_reset(3.3ns);
        model.stale = 1'b1;
        clocks(5);
        release_reset();
        expect_stopped("stale latch while stopped", 40);
        plan_delays  = '{90.3, 61.8};
        plan_winners = '{2,    6};
        run_frames("stale latch while stopped");

        // VALID and address 5 held across rst_n with enable high
        enable = 1'b1;
        wait_frame();
        plan(40.5, 5);
        wait_frame();
        clocks(14);
        if (valid !== 1'b1 || addr_q !== 3'd5)
            fail("model did not convert before the reset");
        assert_reset(5.1ns);
        model.stale = 1'b1;
        clocks(3);
        reported.delete();
        release_reset();
        wait_frame();
        plan(120.2, 3);
        wait_frame();
        plan(70.9, 1);
        enable = 1'b0;
        stop_and_settle();
        expected_reports = '{3, 1};
        expect_reports("stale latch with enable high");

        // Reset during a conversion
        // The frames before the reset are never reported, and the frames
        // after it start a new pipeline with two silent frames.
        reported.delete();
        enable = 1'b1;
        wait_frame();
        plan(150.4, 3);
        wait_frame();
        plan(60.6, 4);
        clocks(6);
        if (ramp_reset !== 1'b0 || valid !== 1'b0)
            fail("no conversion running before the reset");
        assert_reset(2.5ns);
        clocks(2);
        release_reset();
        wait_frame();
        plan(100.1, 6);
        wait_frame();
        plan(50.2, 2);
        enable = 1'b0;
        stop_and_settle();
        expected_reports = '{6, 2};
        expect_reports("reset during a conversion");

        // One-frame enable
        plan_delays  = '{77.7};
        plan_winners = '{6};
        run_frames("one-frame enable");
        expect_stopped("one-frame enable", 60);
        plan_delays  = '{NEVER};
        plan_winners = '{4};
        run_frames("one-frame enable with timeout");
        expect_stopped("one-frame enable with timeout", 20);

        reported.delete();
        enable = 1'b1;
        wait_frame();
        plan(150.6, 2);
        clocks(9);
        enable = 1'b0;
        stop_and_settle();
        expected_reports = '{2};
        expect_reports("enable falling at clock 9");

        // Enable low for part of a frame
        reported.delete();
        enable = 1'b1;
        wait_frame();
        first_cycle = cycle;
        plan(33.3, 7);
        clocks(5);
        enable = 1'b0;
        clocks(5);
        enable = 1'b1;
        wait_frame();
        if (cycle - first_cycle != FRAME_CLOCKS)
            fail($sformatf("frames %0d clocks apart after enable dipped", cycle - first_cycle));
        plan(99.9, 1);
        enable = 1'b0;
        stop_and_settle();
        expected_reports = '{7, 1};
        expect_reports("enable dip within a frame");

        // Enable rising again during the flush
        // The flush frame starts one clock after enable is seen low at
        // clock 15. Enable back at flush clocks 0 to 15 or at clock 0 to 2
        // of the closing frame restarts at its clock 3, with two silent
        // frames; enable back later starts from stopped.
        for (int rise = 0; rise < 21; rise++) begin
            if (rise > 4 && rise < 15 && rise % 3 != 0)
                continue;
            reported.delete();
            enable = 1'b1;
            wait_frame();
            first_cycle = cycle;
            plan(64.4, rise % 8);
            clocks(8);
            enable = 1'b0;
            clocks(8 + rise);
            enable = 1'b1;
            wait_frame();
            if (cycle - first_cycle != (rise < 19 ? 2 * FRAME_CLOCKS + 3 : rise + 17))
                fail($sformatf("frame 0 came %0d clocks after the last frame with enable back at flush clock %0d",
                               cycle - first_cycle, rise));
            plan(111.1, 7 - rise % 8);
            wait_frame();
            plan(NEVER, 0);
            wait_frame();
            plan(22.2, 3);
            enable = 1'b0;
            stop_and_settle();
            expected_reports = '{rise % 8, 7 - rise % 8, TIMED_OUT, 3};
            expect_reports($sformatf("enable back at flush clock %0d", rise));
        end

        // Bias lost within a frame and back within the next
        // The two samples taken while it was low are held, and so is the
        // one whose frame began 6.5 clocks after it returned.
        reported.delete();
        enable = 1'b1;
        wait_frame();
        plan(80.1, 3);
        wait_frame();
        plan(60.2, 5);
        clocks(5);
        bias_ok = 1'b0;
        wait_frame();
        plan(70.3, 6);
        clocks(9);
        bias_ok = 1'b1;
        wait_frame();
        plan(90.4, 2);
        wait_frame();
        plan(50.5, 4);
        enable = 1'b0;
        stop_and_settle();
        expected_reports = '{3, TIMED_OUT, TIMED_OUT, TIMED_OUT, 4};
        expect_reports("bias lost for one frame start");

        // Bias back just after a frame start, so the next frame's sample
        // converts
        reported.delete();
        enable = 1'b1;
        wait_frame();
        plan(80.1, 1);
        clocks(3);
        bias_ok = 1'b0;
        wait_frame();
        plan(70.3, 6);
        wait_frame();
        bias_ok = 1'b1;
        plan(90.4, 2);
        wait_frame();
        plan(50.5, 0);
        wait_frame();
        plan(120.6, 7);
        enable = 1'b0;
        stop_and_settle();
        expected_reports = '{TIMED_OUT, TIMED_OUT, TIMED_OUT, 0, 7};
        expect_reports("bias back after a frame start");

        // Short loss at every position of a frame
        enable = 1'b1;
        for (int position = 0; position < FRAME_CLOCKS; position++)
            for (int side = 0; side < 2; side++) begin
                int held_before;

                wait_frame();
                plan(60.0 + position, position % 8);
                held_before = held_frames;
                clocks(position);
                #(side ? 8.2ns : 0.37ns);
                loss(2ns);
                random_frames(4);
                expect_held($sformatf("2 ns loss at clock %0d + %0d", position, side), held_before);
            end
        stop_and_settle();

        // Loss while stopped, ending just before a start
        // A loss that ends up to 9 clocks before frame 0 holds frame 1,
        // the first conversion that is reported.
        for (int gap = 1; gap < 20; gap += 3) begin
            clocks(20);
            loss(30ns);
            clocks(gap);
            reported.delete();
            enable = 1'b1;
            wait_frame();
            plan(90.3, 2);
            random_frames(2);
            wait_frame();
            plan(120.5, 5);
            enable = 1'b0;
            stop_and_settle();
            if (gap < 9)
                expect_report_at($sformatf("loss ending %0d clocks before a start", gap), 0, TIMED_OUT);
            expect_report_at($sformatf("loss ending %0d clocks before a start", gap), 3, 5);
        end

        // Short loss while stopped, long before a start
        clocks(20);
        loss(2ns);
        clocks(2 * FRAME_CLOCKS + 4);
        plan_delays  = '{71.3, 33.4, 150.2};
        plan_winners = '{4,    0,    3};
        run_frames("loss long before a start");

        // Loss at the last frame start before a stop
        reported.delete();
        enable = 1'b1;
        random_frames(2);
        wait_frame();
        plan(66.6, 6);
        loss(20ns);
        enable = 1'b0;
        stop_and_settle();
        expect_report_at("loss at the last frame start", 2, TIMED_OUT);
        plan_delays  = '{88.8, 44.4, 22.2};
        plan_winners = '{1,    2,    3};
        run_frames("first frames after a stop that followed a loss");

        // Loss while flushing
        // The flush frame converts a sample taken before the loss, so it
        // reports the last plan, and its own sample is never reported.
        // The loss is taken by the frames after a restart or stays in the
        // history while stopped.
        for (int at = 0; at < 20; at += 3) begin
            int held_before;

            reported.delete();
            enable = 1'b1;
            wait_frame();
            plan(99.1, 3);
            clocks(FRAME_CLOCKS - 1);
            enable = 1'b0;
            clocks(1 + at);
            held_before = held_frames;
            loss(2ns);
            clocks(2);
            enable = 1'b1;
            random_frames(3);
            expect_held($sformatf("loss at flush clock %0d", at), held_before);
            enable = 1'b0;
            stop_and_settle();
            expect_report_at($sformatf("loss at flush clock %0d", at), 0, 3);
        end

        // Loss during reset, ending just before the release
        reported.delete();
        enable = 1'b1;
        random_frames(2);
        assert_reset(4.4ns);
        clocks(3);
        loss(40ns);
        clocks(2);
        release_reset();
        wait_frame();
        plan(50.5, 5);
        random_frames(3);
        enable = 1'b0;
        stop_and_settle();
        if (reported.size() < 4 || reported[reported.size() - 4] != TIMED_OUT)
            fail("the first reported frame after a loss in reset was not held");

        // Loss early in a long reset
        reported.delete();
        enable = 1'b1;
        assert_reset(2.2ns);
        loss(100ns);
        clocks(3 * FRAME_CLOCKS);
        release_reset();
        wait_frame();
        plan(75.5, 7);
        wait_frame();
        plan(35.5, 1);
        enable = 1'b0;
        stop_and_settle();
        expected_reports = '{7, 1};
        expect_reports("loss early in a long reset");

        // Reset with BIAS_OK present, released near a clock edge
        for (int side = 0; side < 2; side++) begin
            reported.delete();
            enable = 1'b1;
            random_frames(1);
            assert_reset(3.0ns);
            clocks(4);
            release_near_edge(side ? 0.02ns : -0.02ns);
            plan(81.0, 2 + side);
            wait_frame();
            plan(41.0, 4 + side);
            enable = 1'b0;
            stop_and_settle();
            expected_reports = '{2 + side, 4 + side};
            expect_reports($sformatf("reset released %s a clock edge", side ? "after" : "before"));
        end

        // Random enable, plans and losses
        for (int i = 0; i < 1200; i++) begin
            if ($unsigned($random(seed)) % 7 == 0)
                enable = !enable;
            if ($unsigned($random(seed)) % 53 == 0 && bias_ok === 1'b1)
                fork
                    loss(2ns + ($unsigned($random(seed)) % 4000) * 0.1ns);
                join_none
            if (frame === 1'b1) begin
                random_plan(delay_ns, winner);
                if ($unsigned($random(seed)) % 5 == 0)
                    delay_ns = NEVER;
                plan(delay_ns, winner);
            end
            clocks(1);
        end
        stop_and_settle();

        // Reset at random points of running frames
        for (int i = 0; i < 6; i++) begin
            enable = 1'b1;
            random_plan(delay_ns, winner);
            plan(delay_ns, winner);
            clocks(20 + $unsigned($random(seed)) % 40);
            assert_reset(0.5ns + ($unsigned($random(seed)) % 140) * 0.1ns);
            clocks(1 + $unsigned($random(seed)) % 3);
            release_reset();
        end
        stop_and_settle();

        $display("bias_rule_frames = must_hold %0d, must_convert %0d, either %0d, held %0d",
                 bias_decisions[MUST_HOLD], bias_decisions[MUST_CONVERT], bias_decisions[EITHER], held_frames);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
