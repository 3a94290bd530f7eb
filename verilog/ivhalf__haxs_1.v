// written by char/verilog.tcl from cells/ivhalf__haxs_1/ivhalf__haxs_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.1920 ns, load 0.01725 pF
`timescale 1ns / 1ps

module ivhalf__haxs_1 (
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
        if (B == 1'b0) (A => S) = (0.375, 0.383);
        if (B == 1'b1) (A => S) = (0.490, 0.502);
        if (A == 1'b0) (B => S) = (0.335, 0.367);
        if (A == 1'b1) (B => S) = (0.567, 0.556);
        (A => CO) = (0.488, 0.366);
        (B => CO) = (0.475, 0.355);
    endspecify
endmodule
