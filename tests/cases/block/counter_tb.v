`timescale 1ns / 1ps

module counter_tb;
    reg clk = 1'b0;
    reg enable = 1'b1;
    reg clear = 1'b1;
    wire [7:0] count;
    wire VPWR = 1'b1;
    wire VGND = 1'b0;
    reg [7:0] expected = 8'd0;
    integer clocks = 0;
    integer errors = 0;
    integer wraps = 0;
    integer held = 0;
    integer cleared = 0;

    ivhalf_block dut (.VPWR(VPWR), .VGND(VGND), .x(8'd0), .a(4'd0), .b(4'd0), .cin(1'b0),
                      .term0(4'd0), .term1(4'd0), .term2(4'd0), .term3(4'd0),
                      .clk(clk), .enable(enable), .clear(clear), .count(count));

    always #10 clk = ~clk;

    // inputs change on the falling edge, and the count is checked before the next rising edge
    always @(posedge clk) begin
        clocks = clocks + 1;
        if (clear) begin
            if (expected != 8'd0)
                cleared = cleared + 1;
            expected = 8'd0;
        end else if (enable) begin
            if (expected == 8'd255)
                wraps = wraps + 1;
            expected = expected + 8'd1;
        end else begin
            held = held + 1;
        end
    end

    always @(negedge clk) begin
        if (clocks > 0 && count !== expected) begin
            errors = errors + 1;
            $display("FAIL: clock %0d enable=%b clear=%b gives count=%0d, not %0d",
                     clocks, enable, clear, count, expected);
        end
        case (clocks)
            2: clear = 1'b0;
            262: enable = 1'b0;
            282: enable = 1'b1;
            290: clear = 1'b1;
            291: clear = 1'b0;
            300: begin
                $display("counter: %0d clocks, %0d errors, %0d wraps, %0d held, %0d cleared",
                         clocks, errors, wraps, held, cleared);
                $finish;
            end
        endcase
    end
endmodule
