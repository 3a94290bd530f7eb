// written by char/verilog.tcl from tests/cases/datasheet/func/ivhalf__ha16_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.1920 ns, load 0.01725 pF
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
        if (B == 1'b0) (A => S) = (0.491, 0.424);
        if (B == 1'b1) (A => S) = (0.395, 0.299);
        if (A == 1'b0) (B => S) = (0.463, 0.402);
        if (A == 1'b1) (B => S) = (0.367, 0.301);
        (A => CO) = (0.465, 0.335);
        (B => CO) = (0.430, 0.305);
    endspecify
endmodule
