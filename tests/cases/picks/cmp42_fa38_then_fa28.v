module ivhalf_cmp42 (X1, X2, X3, X4, CI, VGND, VPWR, S, C, CO);
  input X1, X2, X3, X4, CI;
  inout VGND, VPWR;
  output S, C, CO;
  wire partial;

  ivhalf_fa38 u_first (.A(X1), .B(X2), .CI(X3), .VGND(VGND), .VPWR(VPWR), .S(partial), .CO(CO));
  ivhalf__fa28_1 u_second (.A(partial), .B(X4), .CI(CI), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(S), .CO(C));
endmodule
