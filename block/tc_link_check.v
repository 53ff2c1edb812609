// tc_link_check receiver front end, first cut

module tc_link_check (
    input  C0,
    input  C1,
    input  C2,
    input  REQ,
    input  DONE,
    output D0,
    output D1,
    output D2,
    output D3,
    output D4,
    output D5,
    output D6,
    output D7
);

    wire CP;

    // checker clock, low for precharge and data set-up
    tc_and2b_1 cp_gate (
        .A_N(DONE),
        .B(REQ),
        .X(CP)
    );

    // check-bit decoder
    tc_bdec3_1 decoder (
        .C0(C0),
        .C1(C1),
        .C2(C2),
        .CP(CP),
        .D0(D0),
        .D1(D1),
        .D2(D2),
        .D3(D3),
        .D4(D4),
        .D5(D5),
        .D6(D6),
        .D7(D7)
    );

endmodule
