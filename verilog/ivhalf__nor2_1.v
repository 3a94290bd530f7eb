// written by char/verilog.tcl from cells/ivhalf__nor2_1/ivhalf__nor2_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.2029 ns, load 0.01724 pF
`timescale 1ns / 1ps

module ivhalf__nor2_1 (
    input  A,
    input  B,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output Y
);
    assign Y = !(A | B);

    specify
        (A => Y) = (0.388, 0.222);
        (B => Y) = (0.380, 0.207);
    endspecify
endmodule
