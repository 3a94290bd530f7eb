// written by char/verilog.tcl from cells/ivhalf__or2_1/ivhalf__or2_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.2029 ns, load 0.01724 pF
`timescale 1ns / 1ps

module ivhalf__or2_1 (
    input  A,
    input  B,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output X
);
    assign X = (A | B);

    specify
        (A => X) = (0.294, 0.379);
        (B => X) = (0.316, 0.385);
    endspecify
endmodule
