`timescale 1ns / 1ps

module ivhalf__tap_1 (
    inout VGND,
    inout VPWR
);
endmodule
