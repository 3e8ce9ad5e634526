// Demonstration block of the spine: a shift register of kit flip-flops whose stages pass
// through every cell of ours. Cells are instantiated by name (structural Verilog), so
// synthesis keeps them as they are and the routed netlist must still hold each of them.
module es_spine_block #(parameter STAGES = 16) (
    input  wire clk,
    input  wire din,
    output wire dout
);
    wire [STAGES:0] q;      // flop outputs; q[0] is the block input
    wire [STAGES-1:0] a;    // after es_sc_hd__inv_1
    wire [STAGES-1:0] b;    // after es_sc_hd__inv_4 (true data again)

    assign q[0] = din;
    assign dout = q[STAGES];

    genvar i;
    generate
        for (i = 0; i < STAGES; i = i + 1) begin : stage
            es_sc_hd__inv_1 u_inv1 (.A(q[i]), .Y(a[i]));
            es_sc_hd__inv_4 u_inv4 (.A(a[i]), .Y(b[i]));
            sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(b[i]), .Q(q[i+1]));
        end
    endgenerate
endmodule
