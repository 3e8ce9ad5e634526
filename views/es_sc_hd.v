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
