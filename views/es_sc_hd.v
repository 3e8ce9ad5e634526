// es_sc_hd: behavioural models. Specify delays (rise, fall) are
// the Liberty cell_rise / cell_fall at corner tt, index position [1][2] of each
// cell's tables (its load scales with the drive).
`timescale 1ns/1ps

// es_sc_hd__inv_1: input slew 0.05 ns, load 0.005 pF
`celldefine
module es_sc_hd__inv_1 (Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = ~A;
    specify
        (A => Y) = (0.079, 0.056);
    endspecify
endmodule
`endcelldefine

// es_sc_hd__inv_4: input slew 0.05 ns, load 0.02 pF
`celldefine
module es_sc_hd__inv_4 (Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = ~A;
    specify
        (A => Y) = (0.079, 0.057);
    endspecify
endmodule
`endcelldefine

// es_sc_hd__lat_p_1: level-sensitive latch, no Liberty entry yet
`celldefine
module es_sc_hd__lat_p_1 (Q, D, GATE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D;
    input GATE;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    reg Q;
    // Q follows D while GATE = 1, else holds. No specify block yet:
    // it comes from the Liberty file once the latch has a Liberty entry.
    always @(D or GATE)
        if (GATE == 1'b1) Q = D;
endmodule
`endcelldefine

// es_sc_hd__lat_n_1: level-sensitive latch, no Liberty entry yet
`celldefine
module es_sc_hd__lat_n_1 (Q, D, GATE_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D;
    input GATE_N;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    reg Q;
    // Q follows D while GATE_N = 0, else holds. No specify block yet:
    // it comes from the Liberty file once the latch has a Liberty entry.
    always @(D or GATE_N)
        if (GATE_N == 1'b0) Q = D;
endmodule
`endcelldefine
