// Demonstration block: a shift register whose stages pass through every cell of ours. Each stage is
// es_sc_hd__inv_1 -> es_sc_hd__inv_4 into a posedge register of one of three kinds (STAGE_KINDS
// stages repeat):
//   kind 0  a master-slave pair of our latches, a posedge register of its own: the master
//           es_sc_hd__lat_n_1 is transparent while clk is low, the slave es_sc_hd__lat_p_1 while
//           clk is high, so the slave's Q changes only after a rising edge. Stage 0 takes din, which
//           arrives after the falling edge (the SDC's input delay): the master borrows that time
//           from its transparent phase, within the SDC's max time borrow.
//   kind 2  a lock-up latch before a kit flop: es_sc_hd__lat_n_1, transparent while clk is low,
//           between two posedge kit flops. Its Q moves half a cycle after the launching edge, so
//           the next flop's hold check has half a cycle of margin whatever the clock skew.
//   else    a posedge kit flop.
// Cells are instantiated by name (structural Verilog), so synthesis keeps them as they are and the
// routed netlist must still hold each of them.
module es_spine_block #(parameter STAGES = 16, parameter STAGE_KINDS = 4) (
    input  wire clk,
    input  wire din,
    output wire dout
);
    wire [STAGES:0] q;      // register outputs; q[0] is the block input
    wire [STAGES-1:0] a;    // after es_sc_hd__inv_1
    wire [STAGES-1:0] b;    // after es_sc_hd__inv_4 (true data again)
    wire [STAGES-1:0] m;    // after a latch that a kind 0 or 2 stage puts first

    assign q[0] = din;
    assign dout = q[STAGES];

    genvar i;
    generate
        for (i = 0; i < STAGES; i = i + 1) begin : stage
            es_sc_hd__inv_1 u_inv1 (.A(q[i]), .Y(a[i]));
            es_sc_hd__inv_4 u_inv4 (.A(a[i]), .Y(b[i]));
            if (i % STAGE_KINDS == 0) begin : pair
                es_sc_hd__lat_n_1 u_master (.D(b[i]), .GATE_N(clk), .Q(m[i]));
                es_sc_hd__lat_p_1 u_slave (.D(m[i]), .GATE(clk), .Q(q[i+1]));
            end else if (i % STAGE_KINDS == 2) begin : lockup
                es_sc_hd__lat_n_1 u_lockup (.D(b[i]), .GATE_N(clk), .Q(m[i]));
                sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(m[i]), .Q(q[i+1]));
            end else begin : flop
                sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(b[i]), .Q(q[i+1]));
            end
        end
    endgenerate
endmodule
