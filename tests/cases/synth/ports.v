module ports (
    input a,
    input b,
    output copy,
    output again,
    output low,
    output high,
    output both
);
    assign copy = a;
    assign again = copy;
    assign low = 1'b0;
    assign high = 1'b1;
    assign both = a & b;
endmodule
