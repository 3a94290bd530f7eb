// case module: a full adder of two half adders and an OR of their carries
module ivhalf_fa38 (A, B, CI, S, CO);
  input A, B, CI;
  output S, CO;
  wire s1, c1, c2;

  ivhalf__ha16_1 HA1 (.A(A), .B(B), .S(s1), .CO(c1));
  ivhalf__ha16_1 HA2 (.A(s1), .B(CI), .S(S), .CO(c2));
  ivhalf__or2_1 OR (.A(c1), .B(c2), .X(CO));
endmodule
