// written by char/verilog.tcl from cells/ivhalf__haxs_1/ivhalf__haxs_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.2029 ns, load 0.01724 pF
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
        if (B == 1'b0) (A => S) = (0.425, 0.427);
        if (B == 1'b1) (A => S) = (0.532, 0.547);
        if (A == 1'b0) (B => S) = (0.369, 0.408);
        if (A == 1'b1) (B => S) = (0.619, 0.611);
        (A => CO) = (0.537, 0.396);
        (B => CO) = (0.519, 0.383);
    endspecify
endmodule
