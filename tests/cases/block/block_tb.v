`timescale 1ns / 1ps

module block_tb;
    reg [7:0] x;
    reg [3:0] a, b;
    reg cin;
    reg [3:0] term0, term1, term2, term3;
    wire [5:0] column_sum;
    integer seed = 10;
    wire [7:0] incremented;
    wire [3:0] sum;
    wire overflow, eq, ne, cout;
    wire VPWR = 1'b1;
    wire VGND = 1'b0;
    integer errors = 0;
    integer checks = 0;
    integer i, j, k;

    ivhalf_block dut (.VPWR(VPWR), .VGND(VGND), .x(x), .a(a), .b(b), .cin(cin),
                      .term0(term0), .term1(term1), .term2(term2), .term3(term3),
                      .incremented(incremented), .overflow(overflow), .eq(eq), .ne(ne),
                      .sum(sum), .cout(cout), .column_sum(column_sum));

    task check_column;
        begin
            #40;
            checks = checks + 1;
            if (column_sum !== term0 + term1 + term2 + term3) begin
                errors = errors + 1;
                $display("FAIL: terms %0d %0d %0d %0d give column_sum=%0d", term0, term1, term2, term3, column_sum);
            end
        end
    endtask

    initial begin
        a = 0;
        b = 0;
        cin = 0;
        {term0, term1, term2, term3} = 0;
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
        // the compressor column: all zero, all one, then vectors from a fixed seed
        {term0, term1, term2, term3} = 16'h0000;
        check_column;
        {term0, term1, term2, term3} = 16'hffff;
        check_column;
        for (i = 0; i < 2000; i = i + 1) begin
            {term0, term1, term2, term3} = $random(seed);
            check_column;
        end
        $display("block: %0d vectors, %0d errors", checks, errors);
        $finish;
    end
endmodule
