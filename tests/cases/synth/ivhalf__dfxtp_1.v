// the ff's behaviour alone, for simulation until ivhalf__dfxtp_1 has its own model
`timescale 1ns / 1ps

module ivhalf__dfxtp_1 (
    input CLK,
    input D,
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
    output reg Q
);
    always @(posedge CLK)
        Q <= D;
endmodule
