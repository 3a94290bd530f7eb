// written by char/verilog.tcl from cells/ivhalf__ha18_1/ivhalf__ha18_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.2029 ns, load 0.01724 pF
`timescale 1ns / 1ps

module ivhalf__ha18_1 (
    input  A,
    input  B,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output S,
    output CO
);
    assign S = (A ^ B);
    assign CO = (A & B);

    specify
        if (B == 1'b0) (A => S) = (0.491, 0.397);
        if (B == 1'b1) (A => S) = (0.410, 0.305);
        if (A == 1'b0) (B => S) = (0.498, 0.403);
        if (A == 1'b1) (B => S) = (0.456, 0.298);
        (A => CO) = (0.367, 0.323);
        (B => CO) = (0.369, 0.339);
    endspecify
endmodule
