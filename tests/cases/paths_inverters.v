// inv_1 driving inv_8 driving inv_2 driving inv_4, timed by OpenSTA and simulated in ngspice.
module paths_inverters (a, y);
  input a;
  output y;
  wire n1, n2, n3;

  sg13g2_inv_1 stage1 (.A(a), .Y(n1));
  sg13g2_inv_8 stage2 (.A(n1), .Y(n2));
  sg13g2_inv_2 stage3 (.A(n2), .Y(n3));
  sg13g2_inv_4 stage4 (.A(n3), .Y(y));
endmodule
