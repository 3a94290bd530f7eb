// written by char/verilog.tcl from cells/ivhalf__buf_2/ivhalf__buf_2.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.2029 ns, load 0.01724 pF
`timescale 1ns / 1ps

module ivhalf__buf_2 (
    input  A,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output X
);
    assign X = A;

    specify
        (A => X) = (0.256, 0.280);
    endspecify
endmodule
