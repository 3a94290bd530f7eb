// written by char/verilog.tcl from cells/ivhalf__xnor2_1/ivhalf__xnor2_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.2029 ns, load 0.01724 pF
`timescale 1ns / 1ps

module ivhalf__xnor2_1 (
    input  A,
    input  B,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output Y
);
    assign Y = !(A ^ B);

    specify
        if (B == 1'b0) (A => Y) = (0.402, 0.310);
        if (B == 1'b1) (A => Y) = (0.466, 0.388);
        if (A == 1'b0) (B => Y) = (0.394, 0.288);
        if (A == 1'b1) (B => Y) = (0.530, 0.462);
    endspecify
endmodule
