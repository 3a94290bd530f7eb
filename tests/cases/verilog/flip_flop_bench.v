`timescale 1ns / 1ps

module flip_flop_bench;
    reg clock = 0;
    reg data = 0;
    wire q;
    integer errors = 0;

    ivhalf__dfxtp_1 dut (.CLK(clock), .D(data), .VGND(), .VNB(), .VPB(), .VPWR(), .Q(q));

    task check(input value, input [8*40-1:0] label);
        if (q !== value) begin
            $display("wrong: %0s, Q is %b at %0t ps", label, q, $time);
            errors = errors + 1;
        end
    endtask

    // each edge is followed by 2 ns, longer than any delay of the case libraries
    initial begin
        #5 clock = 1;
        #2 check(0, "captures 0");
        #3 data = 1;
        #2 check(0, "holds while CLK is high");
        #3 clock = 0;
        #2 check(0, "holds on the falling edge");
        #3 clock = 1;
        #2 check(1, "captures 1");
        #1 data = 0;
        #2 clock = 0;
        #2 data = 1;
        #2 data = 0;
        #2 check(1, "holds while CLK is low");
        #3 clock = 1;
        #2 check(0, "captures 0 again");
        if (errors == 0)
            $display("bench: passed");
        else
            $display("bench: failed");
        $finish;
    end
endmodule
