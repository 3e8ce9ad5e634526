// A powered flat netlist in the form OpenROAD's write_verilog -include_pwr_gnd writes:
// escaped names, a bus bit, an open output pin, and an assign joining a net to a port.
module tiny (a,
    y,
    VDD,
    VSS);
 input a;
 output y;
 inout VDD;
 inout VSS;

 wire [1:0] n;

 es_sc_hd__inv_1 \u[0]  (.A(a),
    .Y(n[0]),
    .VPWR(VDD),
    .VGND(VSS),
    .VPB(VDD),
    .VNB(VSS));
 es_sc_hd__inv_4 u1 (.A(n[0]),
    .Y(\n[1] ),
    .VPWR(VDD),
    .VGND(VSS),
    .VPB(VDD),
    .VNB(VSS));
 sky130_fd_sc_hd__clkbuf_1 load (.A(\n[1] ),
    .X(),
    .VPWR(VDD),
    .VGND(VSS),
    .VPB(VDD),
    .VNB(VSS));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(VSS),
    .VPWR(VDD));
 assign y = \n[1] ;
endmodule
