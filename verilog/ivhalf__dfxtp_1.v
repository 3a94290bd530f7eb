// written by char/verilog.tcl from cells/ivhalf__dfxtp_1/ivhalf__dfxtp_1.func and ivhalf__tt_025C_3v30.lib
// specify delays at the FO4 point: input slew 0.2029 ns, load 0.01724 pF
// setup, hold and pulse widths at CLK and D slews of 0.2029 ns; setup and hold are the larger of D rising and falling
`timescale 1ns / 1ps

// Yosys cannot read a user-defined primitive, so it reads the always block below instead
`ifndef SYNTHESIS
primitive ivhalf__dfxtp_1_ff (IQ, D, CLK, notifier);
    output IQ;
    input D, CLK, notifier;
    reg IQ;

    table
    // D   CLK   notifier : IQ  : next
       1   (01)  ?        : ?   : 1;
       0   (01)  ?        : ?   : 0;
       1   (x1)  ?        : 1   : 1;
       0   (x1)  ?        : 0   : 0;
       1   (0x)  ?        : 1   : 1;
       0   (0x)  ?        : 0   : 0;
       ?   (?0)  ?        : ?   : -;
       *   b     ?        : ?   : -;
       ?   ?     *        : ?   : x;
    endtable
endprimitive
`endif

module ivhalf__dfxtp_1 (
    input  CLK,
    input  D,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output Q
);
    reg notifier;

`ifdef SYNTHESIS
    reg IQ;

    always @(posedge CLK)
        IQ <= D;
`else
    wire IQ;

    ivhalf__dfxtp_1_ff ff (IQ, D, CLK, notifier);
`endif

    assign Q = IQ;

    specify
        (posedge CLK => (Q +: D)) = (0.624, 0.660);
        $setuphold(posedge CLK, D, 0.157, 0.006, notifier);
        $width(posedge CLK, 0.280, 0, notifier);
        $width(negedge CLK, 0.345, 0, notifier);
    endspecify
endmodule
