// ---------------------------------------------------------------------------
// converter_model.sv    behavioural ramps, tree and latch of mintree
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module converter_model (
    input  logic       ramp_reset,
    input  logic       clear,
    output logic       valid,
    output logic [2:0] addr_q
);

    localparam realtime ENCODER_DELAY = 0.3ns;

    // Plan of the next conversion, written by the testbench. A negative
    // delay means that no flag ever crosses.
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

    // Conversion
    always @(negedge ramp_reset) begin
        ramp_edges = ramp_edges + 1;
        if (delay_ns >= 0.0)
            convert(ramp_edges, delay_ns, winner);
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
