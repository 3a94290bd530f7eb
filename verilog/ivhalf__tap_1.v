`timescale 1ns / 1ps

module ivhalf__tap_1 (
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
);
endmodule
