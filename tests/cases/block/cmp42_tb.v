`timescale 1ns / 1ps

module cmp42_tb;
    reg X1, X2, X3, X4, CI;
    wire S, C, CO;
    wire VPWR = 1'b1;
    wire VGND = 1'b0;
    reg carry_low;
    integer errors = 0;
    integer checks = 0;
    integer i;

    ivhalf_cmp42 dut (.X1(X1), .X2(X2), .X3(X3), .X4(X4), .CI(CI), .VGND(VGND), .VPWR(VPWR),
                      .S(S), .C(C), .CO(CO));

    // every input, with CO compared between the two levels of CI
    initial begin
        for (i = 0; i < 32; i = i + 1) begin
            {X1, X2, X3, X4, CI} = i;
            #10;
            checks = checks + 1;
            if (S + 2 * (C + CO) !== X1 + X2 + X3 + X4 + CI) begin
                errors = errors + 1;
                $display("FAIL: X=%b%b%b%b CI=%b gives S=%b C=%b CO=%b", X1, X2, X3, X4, CI, S, C, CO);
            end
            if (CI == 0) begin
                carry_low = CO;
            end else if (CO !== carry_low) begin
                errors = errors + 1;
                $display("FAIL: X=%b%b%b%b gives CO=%b with CI=0 and CO=%b with CI=1", X1, X2, X3, X4, carry_low, CO);
            end
        end
        $display("cmp42: %0d vectors, %0d errors", checks, errors);
        $finish;
    end
endmodule
