// ---------------------------------------------------------------------------
// lta_sequencer_cosim.sv    d_cosim wrapper of the conversion sequencer
// ---------------------------------------------------------------------------

// vlnggen reorders top-level ports, so all pins travel in one vector each
// way. d_cosim maps the first node of an instance list to the MSB.
//
//   d_in   7 clk  6 rst_n  5 enable  4 bias_ok  3 valid  2:0 addr_q
//   d_out  9 ramp_reset  8 clear  7 phase  6 sample  5:3 address
//          2 ready  1 timeout  0 frame

module lta_sequencer_cosim (
    input  logic [7:0] d_in,
    output logic [9:0] d_out
);

    lta_sequencer sequencer (
        .clk        (d_in[7]),
        .rst_n      (d_in[6]),
        .enable     (d_in[5]),
        .bias_ok    (d_in[4]),
        .valid      (d_in[3]),
        .addr_q     (d_in[2:0]),
        .ramp_reset (d_out[9]),
        .clear      (d_out[8]),
        .phase      (d_out[7]),
        .sample     (d_out[6]),
        .address    (d_out[5:3]),
        .ready      (d_out[2]),
        .timeout    (d_out[1]),
        .frame      (d_out[0])
    );

endmodule
