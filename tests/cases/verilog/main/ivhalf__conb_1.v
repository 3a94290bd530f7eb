// written by char/verilog.tcl from tests/cases/datasheet/func/ivhalf__conb_1.func and ivhalf__tt_025C_3v30.lib
`timescale 1ns / 1ps

module ivhalf__conb_1 (
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output HI,
    output LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
