module ivhalf_counter (
    input clk,
    input enable,
    input clear,
    output reg [7:0] count
);

    always @(posedge clk) begin
        if (clear)
            count <= 8'd0;
        else if (enable)
            count <= count + 1;
    end

endmodule
