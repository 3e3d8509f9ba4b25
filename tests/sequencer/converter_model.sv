// ---------------------------------------------------------------------------
// converter_model.sv    behavioural copiers, ramps, tree and latch of mintree
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module converter_model (
    input  logic       ramp_reset,
    input  logic       clear,
    input  logic       phase,
    input  logic       sample,
    output logic       valid,
    output logic [2:0] addr_q
);

    localparam realtime ENCODER_DELAY = 0.3ns;

    // Inputs held by the host, written by the testbench. A negative delay
    // means that no flag ever crosses.
    real        delay_ns = -1.0;
    logic [2:0] winner   = 3'd0;

    // stale forces VALID and address 5 regardless of the level of clear,
    // like a latch that powered up set, and ends at the next rising clear.
    logic       stale    = 1'b0;

    logic       latched_valid   = 1'b0;
    logic [2:0] latched_address = 3'd0;
    int unsigned ramp_edges     = 0;

    assign valid  = stale ? 1'b1 : latched_valid;
    assign addr_q = stale ? 3'd5 : latched_address;

    // Copiers
    // Copier A (index 0) is on the input while phase is low, copier B while
    // it is high. A copier follows the input while its diode switch is
    // closed and keeps the input of the moment it opens, which is when
    // sample falls or when phase takes the copier off the input.
    real        held_delay[2]  = '{-1.0, -1.0};
    logic [2:0] held_winner[2] = '{3'd0, 3'd0};
    logic [1:0] tracking       = 2'b00;

    always @(phase or sample) begin
        logic [1:0] now_tracking;

        now_tracking[0] = (phase === 1'b0) && (sample === 1'b1);
        now_tracking[1] = (phase === 1'b1) && (sample === 1'b1);
        for (int copier = 0; copier < 2; copier++)
            if (tracking[copier] && !now_tracking[copier]) begin
                held_delay[copier]  = delay_ns;
                held_winner[copier] = winner;
            end
        tracking = now_tracking;
    end

    // Conversion
    // The copier off the input delivers into the ramps.
    always @(negedge ramp_reset) begin
        int copier;

        ramp_edges = ramp_edges + 1;
        copier     = (phase === 1'b1) ? 0 : 1;
        if (held_delay[copier] >= 0.0)
            convert(ramp_edges, held_delay[copier], held_winner[copier]);
    end

    always @(posedge ramp_reset)
        ramp_edges = ramp_edges + 1;

    // The ramps are discharged when ramp_reset rises, so a conversion still
    // running then never reaches DONE.
    task automatic convert(input int unsigned ticket, input real delay, input logic [2:0] address);
        fork
            begin
                #(delay * 1ns);
                if (ramp_edges == ticket && !clear) begin
                    latched_valid = 1'b1;
                    #(ENCODER_DELAY);
                    if (latched_valid)
                        latched_address = address;
                end
            end
        join_none
    endtask

    // Latch clear
    always @(posedge clear) begin
        latched_valid   = 1'b0;
        latched_address = 3'd0;
        stale           = 1'b0;
    end

endmodule
