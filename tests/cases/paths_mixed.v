// A mixed chain of inverters and a buffer, timed by OpenSTA and simulated in ngspice.
module paths_mixed (a, y);
  input a;
  output y;
  wire n1, n2, n3;

  sg13g2_inv_1 stage1 (.A(a), .Y(n1));
  sg13g2_buf_4 stage2 (.A(n1), .X(n2));
  sg13g2_inv_8 stage3 (.A(n2), .Y(n3));
  sg13g2_inv_2 stage4 (.A(n3), .Y(y));
endmodule
