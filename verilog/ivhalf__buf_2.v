// written by char/verilog.tcl from cells/ivhalf__buf_2/ivhalf__buf_2.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.1920 ns, load 0.01725 pF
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
        (A => X) = (0.243, 0.266);
    endspecify
endmodule
