`timescale 1ns / 1ps

module block_tb;
    reg [7:0] x;
    reg [3:0] a, b;
    reg cin;
    wire [7:0] incremented;
    wire [3:0] sum;
    wire overflow, eq, ne, cout;
    wire VPWR = 1'b1;
    wire VGND = 1'b0;
    integer errors = 0;
    integer checks = 0;
    integer i, j, k;

    ivhalf_block dut (.VPWR(VPWR), .VGND(VGND), .x(x), .a(a), .b(b), .cin(cin),
                      .incremented(incremented), .overflow(overflow), .eq(eq), .ne(ne),
                      .sum(sum), .cout(cout));

    initial begin
        a = 0;
        b = 0;
        cin = 0;
        for (i = 0; i < 256; i = i + 1) begin
            x = i;
            #20;
            checks = checks + 1;
            if ({overflow, incremented} !== i + 1) begin
                errors = errors + 1;
                $display("FAIL: increment x=%0d gives overflow=%b incremented=%0d", i, overflow, incremented);
            end
        end

        // every sum of a, b and cin, with the equality of a and b
        for (i = 0; i < 16; i = i + 1) begin
            for (j = 0; j < 16; j = j + 1) begin
                for (k = 0; k < 2; k = k + 1) begin
                    a = i;
                    b = j;
                    cin = k;
                    #40;
                    checks = checks + 1;
                    if ({cout, sum} !== i + j + k || eq !== (i == j) || ne !== (i != j)) begin
                        errors = errors + 1;
                        $display("FAIL: a=%0d b=%0d cin=%0d gives cout=%b sum=%0d eq=%b ne=%b",
                                 i, j, k, cout, sum, eq, ne);
                    end
                end
            end
        end
        $display("block: %0d vectors, %0d errors", checks, errors);
        $finish;
    end
endmodule
