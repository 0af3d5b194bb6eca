// ref_lat_1, written by char/verilog.tcl from build/lib/purlin_guard__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module ref_lat_1 (D, GATE, Q);
    input D;
    input GATE;
    output Q;
    reg IQ;

    always @(D or GATE)
        if (GATE)
            IQ = D;

    buf (Q, IQ);

    specify
        (D => Q) = (0.376099, 0.479015);
        (posedge GATE => (Q +: D)) = (0.345653, 0.347224);
        $setuphold(negedge GATE, posedge D, 0.283398, -0.252979);
        $setuphold(negedge GATE, negedge D, 0.303906, -0.219092);
        $width(posedge GATE, 0.254369);
    endspecify
endmodule
`endcelldefine
