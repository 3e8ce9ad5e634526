// es_sc_hd: behavioural models. Specify delays (rise, fall) are
// the Liberty cell_rise / cell_fall at corner tt, input slew 0.05 ns, load 0.005 pF.
`timescale 1ns/1ps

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
        (A => Y) = (0.081, 0.052);
    endspecify
endmodule
`endcelldefine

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
        (A => Y) = (0.049, 0.034);
    endspecify
endmodule
`endcelldefine
