module ivhalf_cmp42 (X1, X2, X3, X4, CI, VGND, VPWR, S, C, CO);
  input X1, X2, X3, X4, CI;
  inout VGND, VPWR;
  output S, C, CO;
  wire partial;

  ivhalf__fa28_1 u_first (.A(X1), .B(X2), .CI(X3), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(partial), .CO(CO));
  sky130_fd_sc_hd__fa_1 u_second (.A(partial), .B(X4), .CIN(CI), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .SUM(S), .COUT(C));
endmodule
