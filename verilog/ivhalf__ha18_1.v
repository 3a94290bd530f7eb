// written by char/verilog.tcl from cells/ivhalf__ha18_1/ivhalf__ha18_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.1920 ns, load 0.01725 pF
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
        if (B == 1'b0) (A => S) = (0.430, 0.372);
        if (B == 1'b1) (A => S) = (0.355, 0.289);
        if (A == 1'b0) (B => S) = (0.433, 0.370);
        if (A == 1'b1) (B => S) = (0.394, 0.288);
        (A => CO) = (0.337, 0.298);
        (B => CO) = (0.337, 0.317);
    endspecify
endmodule
