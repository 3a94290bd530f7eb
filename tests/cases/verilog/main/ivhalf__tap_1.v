// written by char/verilog.tcl from tests/cases/datasheet/func/ivhalf__tap_1.func and ivhalf__tt_025C_3v30.lib
`timescale 1ns / 1ps

module ivhalf__tap_1 (
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
);
endmodule
