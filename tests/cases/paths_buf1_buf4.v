// sg13g2_buf_1 driving sg13g2_buf_4, timed by OpenSTA and simulated in ngspice.
module paths_buf1_buf4 (a, y);
  input a;
  output y;
  wire n1;

  sg13g2_buf_1 stage1 (.A(a), .X(n1));
  sg13g2_buf_4 stage2 (.A(n1), .X(y));
endmodule
