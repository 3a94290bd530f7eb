// written by char/verilog.tcl from cells/ivhalf__fa28_1/ivhalf__fa28_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.2029 ns, load 0.01724 pF
`timescale 1ns / 1ps

module ivhalf__fa28_1 (
    input  A,
    input  B,
    input  CI,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output S,
    output CO
);
    assign S = ((A ^ B) ^ CI);
    assign CO = ((A & B) | (CI & (A | B)));

    specify
        if (B == 1'b0 && CI == 1'b0) (A => S) = (0.582, 0.717);
        if (B == 1'b0 && CI == 1'b1) (A => S) = (1.000, 0.949);
        if (B == 1'b1 && CI == 1'b0) (A => S) = (0.976, 0.900);
        if (B == 1'b1 && CI == 1'b1) (A => S) = (0.602, 0.573);
        if (A == 1'b0 && CI == 1'b0) (B => S) = (0.574, 0.690);
        if (A == 1'b0 && CI == 1'b1) (B => S) = (0.971, 0.911);
        if (A == 1'b1 && CI == 1'b0) (B => S) = (0.986, 0.912);
        if (A == 1'b1 && CI == 1'b1) (B => S) = (0.605, 0.581);
        if (A == 1'b0 && B == 1'b0) (CI => S) = (0.623, 0.717);
        if (A == 1'b0 && B == 1'b1) (CI => S) = (0.962, 0.879);
        if (A == 1'b1 && B == 1'b0) (CI => S) = (1.003, 0.912);
        if (A == 1'b1 && B == 1'b1) (CI => S) = (0.578, 0.618);
        (A => CO) = (0.608, 0.652);
        (B => CO) = (0.583, 0.657);
        (CI => CO) = (0.565, 0.663);
    endspecify
endmodule
