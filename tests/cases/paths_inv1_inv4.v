// inv_1 and inv_4 in turn, the sample's mixed path.
module paths_inv1_inv4 (a, y);
  input a;
  output y;
  wire n1, n2, n3;

  sg13g2_inv_1 stage1 (.A(a), .Y(n1));
  sg13g2_inv_4 stage2 (.A(n1), .Y(n2));
  sg13g2_inv_1 stage3 (.A(n2), .Y(n3));
  sg13g2_inv_4 stage4 (.A(n3), .Y(y));
endmodule
