module case2 (a, te_b, bus, y);
  input a;
  input te_b;
  output bus;
  output y;

  tbuf driver (.A(a), .TE_B(te_b), .Z(bus));
  rbuf receiver (.A(bus), .X(y));
endmodule
