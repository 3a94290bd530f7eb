module ivhalf_block (VPWR, VGND, x, a, b, cin, term0, term1, term2, term3, clk, enable, clear,
  incremented, overflow, eq, ne, sum, cout, column_sum, count);
  inout VPWR, VGND;
  input [7:0] x;
  input [3:0] a, b;
  input cin;
  input [3:0] term0, term1, term2, term3;
  output [7:0] incremented;
  output overflow, eq, ne;
  output [3:0] sum;
  output cout;
  output [5:0] column_sum;
  input clk, enable, clear;
  output [7:0] count;
  wire [8:0] carry;
  wire [7:0] s;
  wire [3:0] same;
  wire low, equal, lo_pair, hi_pair;
  wire [3:0] ripple;
  wire [3:0] total;
  wire [3:0] column_s, column_c, column_co;
  wire [4:1] finish_carry;
  wire [5:1] column_total;
  wire clock;
  wire [7:0] counted;

  // carry in
  ivhalf__conb_1 u_tie (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .HI(carry[0]), .LO(low));

  // incrementer stages, alternating the three half adders
  ivhalf__ha16_1 u_ha0 (.A(x[0]), .B(carry[0]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(s[0]), .CO(carry[1]));
  ivhalf__ha18_1 u_ha1 (.A(x[1]), .B(carry[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(s[1]), .CO(carry[2]));
  ivhalf__haxs_1 u_ha2 (.A(x[2]), .B(carry[2]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(s[2]), .CO(carry[3]));
  ivhalf__ha16_1 u_ha3 (.A(x[3]), .B(carry[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(s[3]), .CO(carry[4]));
  ivhalf__ha18_1 u_ha4 (.A(x[4]), .B(carry[4]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(s[4]), .CO(carry[5]));
  ivhalf__haxs_1 u_ha5 (.A(x[5]), .B(carry[5]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(s[5]), .CO(carry[6]));
  ivhalf__ha16_1 u_ha6 (.A(x[6]), .B(carry[6]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(s[6]), .CO(carry[7]));
  ivhalf__ha18_1 u_ha7 (.A(x[7]), .B(carry[7]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(s[7]), .CO(carry[8]));

  // equality of a and b
  ivhalf__xnor2_1 u_same0 (.A(a[0]), .B(b[0]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(same[0]));
  ivhalf__xnor2_1 u_same1 (.A(a[1]), .B(b[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(same[1]));
  ivhalf__xnor2_1 u_same2 (.A(a[2]), .B(b[2]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(same[2]));
  ivhalf__xnor2_1 u_same3 (.A(a[3]), .B(b[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(same[3]));
  ivhalf__nand2_1 u_lo (.A(same[0]), .B(same[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(lo_pair));
  ivhalf__nand2_1 u_hi (.A(same[2]), .B(same[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(hi_pair));
  ivhalf__nor2_1 u_eq (.A(lo_pair), .B(hi_pair), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(equal));
  ivhalf__inv_1 u_ne (.A(equal), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(ne));

  // ripple-carry adder of a, b and cin, alternating fa28_1 and ivhalf_fa38
  ivhalf__fa28_1 u_add0 (.A(a[0]), .B(b[0]), .CI(cin), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(total[0]), .CO(ripple[0]));
  ivhalf_fa38 u_add1 (.A(a[1]), .B(b[1]), .CI(ripple[0]), .VGND(VGND), .VPWR(VPWR), .S(total[1]), .CO(ripple[1]));
  ivhalf__fa28_1 u_add2 (.A(a[2]), .B(b[2]), .CI(ripple[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(total[2]), .CO(ripple[2]));
  ivhalf_fa38 u_add3 (.A(a[3]), .B(b[3]), .CI(ripple[2]), .VGND(VGND), .VPWR(VPWR), .S(total[3]), .CO(ripple[3]));

  // compressor column of term0 to term3, with the horizontal carries chained from bit 0
  ivhalf_cmp42 u_column0 (.X1(term0[0]), .X2(term1[0]), .X3(term2[0]), .X4(term3[0]), .CI(low), .VGND(VGND), .VPWR(VPWR), .S(column_s[0]), .C(column_c[0]), .CO(column_co[0]));
  ivhalf_cmp42 u_column1 (.X1(term0[1]), .X2(term1[1]), .X3(term2[1]), .X4(term3[1]), .CI(column_co[0]), .VGND(VGND), .VPWR(VPWR), .S(column_s[1]), .C(column_c[1]), .CO(column_co[1]));
  ivhalf_cmp42 u_column2 (.X1(term0[2]), .X2(term1[2]), .X3(term2[2]), .X4(term3[2]), .CI(column_co[1]), .VGND(VGND), .VPWR(VPWR), .S(column_s[2]), .C(column_c[2]), .CO(column_co[2]));
  ivhalf_cmp42 u_column3 (.X1(term0[3]), .X2(term1[3]), .X3(term2[3]), .X4(term3[3]), .CI(column_co[2]), .VGND(VGND), .VPWR(VPWR), .S(column_s[3]), .C(column_c[3]), .CO(column_co[3]));

  // column result S + 2 C + the top CO, by a ripple of fa28_1
  ivhalf__fa28_1 u_finish1 (.A(column_s[1]), .B(column_c[0]), .CI(low), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(column_total[1]), .CO(finish_carry[1]));
  ivhalf__fa28_1 u_finish2 (.A(column_s[2]), .B(column_c[1]), .CI(finish_carry[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(column_total[2]), .CO(finish_carry[2]));
  ivhalf__fa28_1 u_finish3 (.A(column_s[3]), .B(column_c[2]), .CI(finish_carry[2]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(column_total[3]), .CO(finish_carry[3]));
  ivhalf__fa28_1 u_finish4 (.A(column_c[3]), .B(column_co[3]), .CI(finish_carry[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(column_total[4]), .CO(column_total[5]));

  // counter, synthesized onto the library, on the clock input through buf_2
  ivhalf__buf_2 u_clock (.A(clk), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(clock));
  ivhalf_counter u_counter (.clk(clock), .enable(enable), .clear(clear), .count(counted));

  // output buffers
  ivhalf__buf_2 u_inc0 (.A(s[0]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(incremented[0]));
  ivhalf__buf_2 u_inc1 (.A(s[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(incremented[1]));
  ivhalf__buf_2 u_inc2 (.A(s[2]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(incremented[2]));
  ivhalf__buf_2 u_inc3 (.A(s[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(incremented[3]));
  ivhalf__buf_2 u_inc4 (.A(s[4]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(incremented[4]));
  ivhalf__buf_2 u_inc5 (.A(s[5]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(incremented[5]));
  ivhalf__buf_2 u_inc6 (.A(s[6]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(incremented[6]));
  ivhalf__buf_2 u_inc7 (.A(s[7]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(incremented[7]));
  ivhalf__buf_2 u_overflow (.A(carry[8]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(overflow));
  ivhalf__buf_2 u_eqbuf (.A(equal), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(eq));
  ivhalf__buf_2 u_sum0 (.A(total[0]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(sum[0]));
  ivhalf__buf_2 u_sum1 (.A(total[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(sum[1]));
  ivhalf__buf_2 u_sum2 (.A(total[2]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(sum[2]));
  ivhalf__buf_2 u_sum3 (.A(total[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(sum[3]));
  ivhalf__buf_2 u_cout (.A(ripple[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(cout));
  ivhalf__buf_2 u_column_sum0 (.A(column_s[0]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(column_sum[0]));
  ivhalf__buf_2 u_column_sum1 (.A(column_total[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(column_sum[1]));
  ivhalf__buf_2 u_column_sum2 (.A(column_total[2]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(column_sum[2]));
  ivhalf__buf_2 u_column_sum3 (.A(column_total[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(column_sum[3]));
  ivhalf__buf_2 u_column_sum4 (.A(column_total[4]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(column_sum[4]));
  ivhalf__buf_2 u_column_sum5 (.A(column_total[5]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(column_sum[5]));
  ivhalf__buf_2 u_count0 (.A(counted[0]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(count[0]));
  ivhalf__buf_2 u_count1 (.A(counted[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(count[1]));
  ivhalf__buf_2 u_count2 (.A(counted[2]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(count[2]));
  ivhalf__buf_2 u_count3 (.A(counted[3]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(count[3]));
  ivhalf__buf_2 u_count4 (.A(counted[4]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(count[4]));
  ivhalf__buf_2 u_count5 (.A(counted[5]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(count[5]));
  ivhalf__buf_2 u_count6 (.A(counted[6]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(count[6]));
  ivhalf__buf_2 u_count7 (.A(counted[7]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(count[7]));
endmodule
