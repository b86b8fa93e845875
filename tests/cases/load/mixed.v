module mixed (a, te_b, y0, y1, y2, y3);
  input a;
  input te_b;
  output y0;
  output y1;
  output y2;
  output y3;
  wire bus;

  sky130_fd_sc_hd__ebufn_1 d0 (.A(a), .TE_B(te_b), .Z(bus));
  sky130_fd_sc_hd__ebufn_1 d1 (.A(1'b0), .TE_B(1'b1), .Z(bus));
  sky130_fd_sc_hd__ebufn_1 d2 (.A(1'b1), .TE_B(1'b1), .Z(bus));
  sky130_fd_sc_hd__einvp_2 d3 (.A(1'b0), .TE(1'b0), .Z(bus));
  sky130_fd_sc_hd__einvp_2 d4 (.A(1'b1), .TE(1'b0), .Z(bus));
  sky130_fd_sc_hd__ebufn_1 r0 (.A(bus), .TE_B(1'b0), .Z(y0));
  sky130_fd_sc_hd__einvp_2 r1 (.A(bus), .TE(1'b1), .Z(y1));
  sky130_fd_sc_hd__einvp_2 r2 (.A(1'b0), .TE(bus), .Z(y2));
  sky130_fd_sc_hd__ebufn_1 r3 (.A(1'b0), .TE_B(bus), .Z(y3));
endmodule
