module ivhalf_fa38 (A, B, CI, VGND, VPWR, S, CO);
  input A, B, CI;
  inout VGND, VPWR;
  output S, CO;
  wire partial, carry_ab, carry_ci;

  // half adders of the study's pick
  ivhalf__ha16_1 u_ab (.A(A), .B(B), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(partial), .CO(carry_ab));
  ivhalf__ha18_1 u_ci (.A(partial), .B(CI), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(S), .CO(carry_ci));

  // carry out, an OR so that nothing relies on the two carries never being high together
  ivhalf__or2_1 u_carry (.A(carry_ab), .B(carry_ci), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(CO));
endmodule
