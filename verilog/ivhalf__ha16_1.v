// written by char/verilog.tcl from cells/ivhalf__ha16_1/ivhalf__ha16_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.2029 ns, load 0.01724 pF
`timescale 1ns / 1ps

module ivhalf__ha16_1 (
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
        if (B == 1'b0) (A => S) = (0.526, 0.453);
        if (B == 1'b1) (A => S) = (0.431, 0.314);
        if (A == 1'b0) (B => S) = (0.495, 0.428);
        if (A == 1'b1) (B => S) = (0.395, 0.311);
        (A => CO) = (0.492, 0.359);
        (B => CO) = (0.445, 0.322);
    endspecify
endmodule
