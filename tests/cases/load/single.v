module single (a, te_b, y0);
  input a;
  input te_b;
  output y0;
  wire bus;

  sky130_fd_sc_hd__ebufn_1 d0 (.A(a), .TE_B(te_b), .Z(bus));
  sky130_fd_sc_hd__ebufn_1 r0 (.A(bus), .TE_B(1'b0), .Z(y0));
endmodule
