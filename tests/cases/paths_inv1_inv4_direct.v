// sg13g2_inv_1 straight into sg13g2_inv_4, with no wire on the net between them.
module paths_inv1_inv4_direct (a, y);
  input a;
  output y;
  wire n1;

  sg13g2_inv_1 stage1 (.A(a), .Y(n1));
  sg13g2_inv_4 stage2 (.A(n1), .Y(y));
endmodule
