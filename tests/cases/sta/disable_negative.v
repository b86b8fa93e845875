module disable_negative (a, te_b, bus, y);
  input a;
  input te_b;
  output bus;
  output y;

  sky130_fd_sc_hd__ebufn_1 driver (.A(a), .TE_B(te_b), .Z(bus));
  rbuf receiver (.A(bus), .X(y));
endmodule
