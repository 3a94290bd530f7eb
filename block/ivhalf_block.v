module ivhalf_block (VPWR, VGND, a, b, y, z, ya, yb, za, zb, w, hs, hc);
  inout VPWR, VGND;
  input a, b;
  output y, z, ya, yb, za, zb, w, hs, hc;
  wire a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11;
  wire b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, b11;
  wire fa1, fa2, fb1, fb2;

  // chain from a to y
  ivhalf__inv_1 u_a1 (.A(a), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a1));
  ivhalf__inv_1 u_a2 (.A(a1), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a2));
  ivhalf__inv_1 u_a3 (.A(a2), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a3));
  ivhalf__inv_1 u_a4 (.A(a3), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a4));
  ivhalf__inv_1 u_a5 (.A(a4), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a5));
  ivhalf__inv_1 u_a6 (.A(a5), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a6));
  ivhalf__inv_1 u_a7 (.A(a6), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a7));
  ivhalf__inv_1 u_a8 (.A(a7), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a8));
  ivhalf__inv_1 u_a9 (.A(a8), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a9));
  ivhalf__inv_1 u_a10 (.A(a9), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a10));
  ivhalf__inv_1 u_a11 (.A(a10), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(a11));
  ivhalf__inv_1 u_a12 (.A(a11), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(y));

  // fan-out of a4
  ivhalf__inv_1 u_fa1 (.A(a4), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(fa1));
  ivhalf__inv_1 u_fa2 (.A(a4), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(fa2));
  ivhalf__inv_1 u_fa3 (.A(fa1), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(ya));
  ivhalf__inv_1 u_fa4 (.A(fa2), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(yb));

  // chain from b to z
  ivhalf__inv_1 u_b1 (.A(b), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b1));
  ivhalf__inv_1 u_b2 (.A(b1), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b2));
  ivhalf__inv_1 u_b3 (.A(b2), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b3));
  ivhalf__inv_1 u_b4 (.A(b3), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b4));
  ivhalf__inv_1 u_b5 (.A(b4), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b5));
  ivhalf__inv_1 u_b6 (.A(b5), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b6));
  ivhalf__inv_1 u_b7 (.A(b6), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b7));
  ivhalf__inv_1 u_b8 (.A(b7), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b8));
  ivhalf__inv_1 u_b9 (.A(b8), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b9));
  ivhalf__inv_1 u_b10 (.A(b9), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b10));
  ivhalf__inv_1 u_b11 (.A(b10), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(b11));
  ivhalf__inv_1 u_b12 (.A(b11), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(z));

  // fan-out of b4
  ivhalf__inv_1 u_fb1 (.A(b4), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(fb1));
  ivhalf__inv_1 u_fb2 (.A(b4), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(fb2));
  ivhalf__inv_1 u_fb3 (.A(fb1), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(za));
  ivhalf__inv_1 u_fb4 (.A(fb2), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(zb));

  // one of each gate of the library, from the middle of both chains
  wire tie_hi, tie_lo, same, both, either;
  ivhalf__conb_1 u_tie (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .HI(tie_hi), .LO(tie_lo));
  ivhalf__xnor2_1 u_same (.A(a6), .B(b6), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(same));
  ivhalf__nand2_1 u_both (.A(same), .B(tie_hi), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(both));
  ivhalf__nor2_1 u_either (.A(both), .B(tie_lo), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(either));
  ivhalf__buf_2 u_out (.A(either), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(w));
  ivhalf__ha16_1 u_add (.A(a7), .B(b7), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .S(hs), .CO(hc));
endmodule
