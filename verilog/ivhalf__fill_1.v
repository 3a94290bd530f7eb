// written by char/verilog.tcl from cells/ivhalf__fill_1/ivhalf__fill_1.func and ivhalf__tt_025C_3v30.lib
`timescale 1ns / 1ps

module ivhalf__fill_1 (
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
);
endmodule
