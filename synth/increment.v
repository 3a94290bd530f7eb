// abc skips cells with two outputs, so an increment by one is mapped here onto a chain of
// HALF_ADDER, and every other $add is left to alumacc
(* techmap_celltype = "$add" *)
module increment (A, B, Y);
    parameter A_SIGNED = 0;
    parameter B_SIGNED = 0;
    parameter A_WIDTH = 1;
    parameter B_WIDTH = 1;
    parameter Y_WIDTH = 1;

    input [A_WIDTH-1:0] A;
    input [B_WIDTH-1:0] B;
    output [Y_WIDTH-1:0] Y;

    parameter _TECHMAP_CONSTMSK_A_ = 0;
    parameter _TECHMAP_CONSTVAL_A_ = 0;
    parameter _TECHMAP_CONSTMSK_B_ = 0;
    parameter _TECHMAP_CONSTVAL_B_ = 0;

    // the constant may stand on either side
    localparam ONE_IN_B = _TECHMAP_CONSTMSK_B_ == {B_WIDTH{1'b1}} && _TECHMAP_CONSTVAL_B_ == 1;
    localparam ONE_IN_A = _TECHMAP_CONSTMSK_A_ == {A_WIDTH{1'b1}} && _TECHMAP_CONSTVAL_A_ == 1;
    localparam WIDTH = ONE_IN_B ? A_WIDTH : B_WIDTH;
    localparam STAGES = Y_WIDTH < WIDTH ? Y_WIDTH : WIDTH;

    // a signed operand or a result wider than the carry out would need an extension
    wire _TECHMAP_FAIL_ = !(ONE_IN_B || ONE_IN_A) || A_SIGNED || B_SIGNED || Y_WIDTH > WIDTH + 1;

    wire [WIDTH-1:0] operand = ONE_IN_B ? A : B;
    wire [STAGES:0] carry;
    wire [STAGES-1:0] sum;

    // bit 0: S = !A, and the carry into bit 1 is A[0] itself
    `INVERTER first (.A(operand[0]), .Y(sum[0]));
    assign carry[0] = 1'b0;
    assign carry[1] = operand[0];

    genvar i;
    generate
        for (i = 1; i < STAGES; i = i + 1) begin : stage
            `HALF_ADDER adder (.A(operand[i]), .B(carry[i]), .S(sum[i]), .CO(carry[i+1]));
        end
    endgenerate

    assign Y = {carry[STAGES], sum};
endmodule
