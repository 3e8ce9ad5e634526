// es_sc_hd: behavioural models. Specify delays (rise, fall) are
// the Liberty cell_rise / cell_fall at corner tt, index position [1][2] of each
// cell's tables (its load scales with the drive). A latch's setup and hold are its
// constraint tables' [0][0] (enable slew, D slew), its width the pulse table's [0].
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

// es_sc_hd__lat_p_1: level-sensitive latch; delays at input slew 0.05 ns, load 0.005 pF; checks at enable slew 0.05 ns, D slew 0.05 ns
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
    reg notifier;          // toggled by a timing-check violation, which leaves Q unknown
    // Q follows D while GATE = 1, else holds.
    always @(D or GATE)
        if (GATE == 1'b1) Q = D;
    always @(notifier)
        Q = 1'bx;
    // Limits (ns) of D against the closing edge (negedge GATE), per D edge, and of GATE's active pulse.
    specparam tsetup_rise = 0.112, thold_rise = -0.090,
              tsetup_fall = 0.173, thold_fall = -0.125, twidth = 0.177;
    specify
        (posedge GATE => (Q +: D)) = (0.158, 0.261);
        (D => Q) = (0.166, 0.261);
        $setuphold(negedge GATE, posedge D, tsetup_rise, thold_rise, notifier);
        $setuphold(negedge GATE, negedge D, tsetup_fall, thold_fall, notifier);
        $width(posedge GATE, twidth, 0, notifier);
    endspecify
    // Icarus parses the timing checks above but does not run them: the model checks the same
    // limits. A D edge o ns from the closing edge violates when -tsetup < o < thold; an active
    // pulse of GATE when shorter than twidth. Edges at time 0 are the initial levels.
    real t_open = -1.0e9, t_close = -1.0e9, t_rise = -1.0e9, t_fall = -1.0e9;
    task violation(input [8*16:1] check);
        begin
            notifier = (notifier !== 1'b1);
            $display("%m: %0s violation at %0.3f ns", check, $realtime);
        end
    endtask
    always @(posedge D) if ($realtime > 0) begin
        t_rise = $realtime;
        if (t_rise - t_close < thold_rise) violation("hold");
    end
    always @(negedge D) if ($realtime > 0) begin
        t_fall = $realtime;
        if (t_fall - t_close < thold_fall) violation("hold");
    end
    always @(posedge GATE) if ($realtime > 0) t_open = $realtime;
    always @(negedge GATE) if ($realtime > 0) begin
        t_close = $realtime;
        if (t_close - t_rise < tsetup_rise && t_rise - t_close < thold_rise) violation("setuphold");
        if (t_close - t_fall < tsetup_fall && t_fall - t_close < thold_fall) violation("setuphold");
        if (t_close - t_open < twidth) violation("width");
    end
endmodule
`endcelldefine

// es_sc_hd__lat_n_1: level-sensitive latch; delays at input slew 0.05 ns, load 0.005 pF; checks at enable slew 0.05 ns, D slew 0.05 ns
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
    reg notifier;          // toggled by a timing-check violation, which leaves Q unknown
    // Q follows D while GATE_N = 0, else holds.
    always @(D or GATE_N)
        if (GATE_N == 1'b0) Q = D;
    always @(notifier)
        Q = 1'bx;
    // Limits (ns) of D against the closing edge (posedge GATE_N), per D edge, and of GATE_N's active pulse.
    specparam tsetup_rise = 0.086, thold_rise = -0.051,
              tsetup_fall = 0.242, thold_fall = -0.198, twidth = 0.211;
    specify
        (negedge GATE_N => (Q +: D)) = (0.244, 0.230);
        (D => Q) = (0.169, 0.259);
        $setuphold(posedge GATE_N, posedge D, tsetup_rise, thold_rise, notifier);
        $setuphold(posedge GATE_N, negedge D, tsetup_fall, thold_fall, notifier);
        $width(negedge GATE_N, twidth, 0, notifier);
    endspecify
    // Icarus parses the timing checks above but does not run them: the model checks the same
    // limits. A D edge o ns from the closing edge violates when -tsetup < o < thold; an active
    // pulse of GATE_N when shorter than twidth. Edges at time 0 are the initial levels.
    real t_open = -1.0e9, t_close = -1.0e9, t_rise = -1.0e9, t_fall = -1.0e9;
    task violation(input [8*16:1] check);
        begin
            notifier = (notifier !== 1'b1);
            $display("%m: %0s violation at %0.3f ns", check, $realtime);
        end
    endtask
    always @(posedge D) if ($realtime > 0) begin
        t_rise = $realtime;
        if (t_rise - t_close < thold_rise) violation("hold");
    end
    always @(negedge D) if ($realtime > 0) begin
        t_fall = $realtime;
        if (t_fall - t_close < thold_fall) violation("hold");
    end
    always @(negedge GATE_N) if ($realtime > 0) t_open = $realtime;
    always @(posedge GATE_N) if ($realtime > 0) begin
        t_close = $realtime;
        if (t_close - t_rise < tsetup_rise && t_rise - t_close < thold_rise) violation("setuphold");
        if (t_close - t_fall < tsetup_fall && t_fall - t_close < thold_fall) violation("setuphold");
        if (t_close - t_open < twidth) violation("width");
    end
endmodule
`endcelldefine
