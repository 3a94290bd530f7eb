// written by char/verilog.tcl from tests/cases/datasheet/func/ivhalf__inv_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.1920 ns, load 0.01725 pF
`timescale 1ns / 1ps

module ivhalf__inv_1 (
    input  A,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output Y
);
    assign Y = !A;

    specify
        (A => Y) = (0.222, 0.191);
    endspecify
endmodule
