// written by char/verilog.tcl from cells/ivhalf__xnor2_1/ivhalf__xnor2_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.1920 ns, load 0.01725 pF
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
        if (B == 1'b0) (A => Y) = (0.351, 0.287);
        if (B == 1'b1) (A => Y) = (0.431, 0.364);
        if (A == 1'b0) (B => Y) = (0.352, 0.271);
        if (A == 1'b1) (B => Y) = (0.490, 0.425);
    endspecify
endmodule
