`timescale 1ns / 1ps

module fa38_tb;
    reg A, B, CI;
    wire S, CO;
    wire VPWR = 1'b1;
    wire VGND = 1'b0;
    integer errors = 0;
    integer checks = 0;
    integer i;

    ivhalf_fa38 dut (.A(A), .B(B), .CI(CI), .VGND(VGND), .VPWR(VPWR), .S(S), .CO(CO));

    initial begin
        for (i = 0; i < 8; i = i + 1) begin
            {A, B, CI} = i;
            #10;
            checks = checks + 1;
            if ({CO, S} !== A + B + CI) begin
                errors = errors + 1;
                $display("FAIL: A=%b B=%b CI=%b gives CO=%b S=%b", A, B, CI, CO, S);
            end
        end
        $display("fa38: %0d vectors, %0d errors", checks, errors);
        $finish;
    end
endmodule
