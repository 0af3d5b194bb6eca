// dice_lat_1, written by char/verilog.tcl from build/lib/purlin_guard__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module dice_lat_1 (D, GATE, Q);
    input D;
    input GATE;
    output Q;
    reg IQ;

    always @(D or GATE)
        if (GATE)
            IQ = D;

    buf (Q, IQ);

    specify
        (D => Q) = (0.997289, 0.727941);
        (posedge GATE => (Q +: D)) = (0.935611, 0.498046);
        $setuphold(negedge GATE, posedge D, 0.338477, -0.306201);
        $setuphold(negedge GATE, negedge D, 0.607129, -0.430225);
        $width(posedge GATE, 0.412353);
    endspecify
endmodule
`endcelldefine
