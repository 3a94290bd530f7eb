`timescale 1ns / 1ps

module block_tb;
    reg [7:0] x;
    reg [3:0] a, b;
    wire [7:0] sum;
    wire cout, eq, ne;
    wire VPWR = 1'b1;
    wire VGND = 1'b0;
    integer errors = 0;
    integer checks = 0;
    integer i, j;

    ivhalf_block dut (.VPWR(VPWR), .VGND(VGND), .x(x), .a(a), .b(b),
                      .sum(sum), .cout(cout), .eq(eq), .ne(ne));

    initial begin
        a = 0;
        b = 0;
        for (i = 0; i < 256; i = i + 1) begin
            x = i;
            #20;
            checks = checks + 1;
            if ({cout, sum} !== i + 1) begin
                errors = errors + 1;
                $display("FAIL: increment x=%0d gives cout=%b sum=%0d", i, cout, sum);
            end
        end
        for (i = 0; i < 16; i = i + 1) begin
            for (j = 0; j < 16; j = j + 1) begin
                a = i;
                b = j;
                #20;
                checks = checks + 1;
                if (eq !== (i == j) || ne !== (i != j)) begin
                    errors = errors + 1;
                    $display("FAIL: equality a=%0d b=%0d gives eq=%b ne=%b", i, j, eq, ne);
                end
            end
        end
        $display("block: %0d vectors, %0d errors", checks, errors);
        $finish;
    end
endmodule
