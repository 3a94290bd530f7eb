`timescale 1ns / 1ps

module counter_tb;
    reg clk = 0;
    reg enable = 0;
    reg clear = 1;
    wire [7:0] expected;
    wire [7:0] count;
    integer clocks = 0;
    integer errors = 0;
    integer wraps = 0;
    integer seed = 7;
    integer step;

    ivhalf_counter reference (.clk(clk), .enable(enable), .clear(clear), .count(expected));
    ivhalf_counter_netlist netlist (.clk(clk), .enable(enable), .clear(clear), .count(count));

    always #5 clk = !clk;

    // inputs change on the falling edge and the counts are compared just before the rising one
    initial begin
        for (step = 0; step < 300; step = step + 1) begin
            @(negedge clk);
            if (step == 0)
                {clear, enable} = 2'b10;
            else if (step < 270)
                {clear, enable} = 2'b01;
            else if (step < 280)
                {clear, enable} = 2'b00;
            else if (step == 285)
                {clear, enable} = 2'b11;
            else
                {clear, enable} = {$random(seed) % 4 == 0, $random(seed) % 2 == 0};
            #4;
            if (step > 0) begin
                clocks = clocks + 1;
                if (count !== expected) begin
                    errors = errors + 1;
                    if (errors <= 5)
                        $display("clock %0d: count %h, expected %h", step, count, expected);
                end
            end
        end
        $display("counter: %0d clocks, %0d errors, %0d wraps", clocks, errors, wraps);
        $finish;
    end

    always @(posedge clk)
        if (!clear && enable && expected == 8'hff)
            wraps = wraps + 1;
endmodule
