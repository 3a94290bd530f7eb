module ivhalf_incrementer8 (
    input [7:0] x,
    output [7:0] y,
    output overflow
);
    assign {overflow, y} = x + 1;
endmodule

module ivhalf_incrementer16 (
    input [15:0] x,
    output [15:0] y,
    output overflow
);
    assign {overflow, y} = x + 1;
endmodule
