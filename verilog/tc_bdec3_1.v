// tc_bdec3_1 check-bit decoder, functional model without delays
`timescale 1ns / 1ps
`default_nettype none

module tc_bdec3_1 (
    input  wire C0,
    input  wire C1,
    input  wire C2,
    input  wire CP,
    output wire D0,
    output wire D1,
    output wire D2,
    output wire D3,
    output wire D4,
    output wire D5,
    output wire D6,
    output wire D7
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

    // ones complement of the check part selects the low output
    wire [2:0] weight = ~{C2, C1, C0};

    assign D0 = ~(CP & (weight == 3'd0));
    assign D1 = ~(CP & (weight == 3'd1));
    assign D2 = ~(CP & (weight == 3'd2));
    assign D3 = ~(CP & (weight == 3'd3));
    assign D4 = ~(CP & (weight == 3'd4));
    assign D5 = ~(CP & (weight == 3'd5));
    assign D6 = ~(CP & (weight == 3'd6));
    assign D7 = ~(CP & (weight == 3'd7));

endmodule

`default_nettype wire
